* ------------------------------------------------------------------
* trim_codes.inc  static trim codes of the channel
* ------------------------------------------------------------------
* Untrimmed (3'b100 and 6'b100000) unless a deck or a search sets
* tau_code (0 to 7) or ped_code (0 to 63), by .param or alterparam.

.param tau_code = 4 ped_code = 32

* tau_trim[2:0]
vtau2 tau2 0 {vdd * floor(tau_code / 4)}
vtau1 tau1 0 {vdd * (floor(tau_code / 2) - 2 * floor(tau_code / 4))}
vtau0 tau0 0 {vdd * (tau_code - 2 * floor(tau_code / 2))}

* ped_trim[5:0]
vped5 ped5 0 {vdd * floor(ped_code / 32)}
vped4 ped4 0 {vdd * (floor(ped_code / 16) - 2 * floor(ped_code / 32))}
vped3 ped3 0 {vdd * (floor(ped_code / 8) - 2 * floor(ped_code / 16))}
vped2 ped2 0 {vdd * (floor(ped_code / 4) - 2 * floor(ped_code / 8))}
vped1 ped1 0 {vdd * (floor(ped_code / 2) - 2 * floor(ped_code / 4))}
vped0 ped0 0 {vdd * (ped_code - 2 * floor(ped_code / 2))}
