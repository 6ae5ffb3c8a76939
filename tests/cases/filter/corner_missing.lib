* corner library without rppd sheet resistance, a test input
.LIB res_typ
  .param rsh_rhigh = 1360
.ENDL res_typ
