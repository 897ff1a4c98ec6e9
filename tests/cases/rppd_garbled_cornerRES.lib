* Resistor corners with a garbled rppd sheet resistance
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 2#60.0
  .param rsh_rsil  = 7.0

.include resistors_mod.lib
.ENDL res_typ
