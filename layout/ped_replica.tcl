# ------------------------------------------------------------------
# ped_replica.tcl  drawn layout of the Iped replica string
# ------------------------------------------------------------------

source layout/lib.tcl
source layout/procs/trim_string.tcl
begin_cell ped_replica

# ------------------------------------------------------------------
# String and tap gates
# ------------------------------------------------------------------
# The channel places Rrep and Rfix as two copies side by side. The p-tap
# strips at both sides run the full height and the n-well stops 1.1 um
# short of them. Placed 32.99 um apart, two copies lie on one shared vss
# strip and see the same surroundings (both DRC decks clean).

trim_string rep 0.0 0.0 -1 {165.6 17.13 19.14 21.41 23.42 31.98 36.51 42.3} 4 8

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

port_label a   m2 $rep(a_x) $rep(a_y)
port_label b   m3 $rep(b_x) $rep(b_y)
port_label vdd m1 $rep(vdd_x) $rep(vdd_y)
port_label vss m1 $rep(vss_x) $rep(vss_y)
for {set k 0} {$k < 8} {incr k} {
    port_label s$k  m2 $rep(x,$k) $rep(s_y,$k)
    port_label sb$k m2 $rep(x,$k) $rep(sb_y,$k)
}

end_cell ped_replica
