* probe lists of a deck
.control
set otan_devices = ( xm1.msky130_fd_pr__nfet_01v8 )
set otan_tail = ( xm2.msky130_fd_pr__pfet_01v8 )
set ibn_csa_devices = ( xmcsab.msky130_fd_pr__pfet_01v8 )
set other = ( kept as it is )
echo done = 1
.endc
.end
