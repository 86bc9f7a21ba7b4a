* typical corner
.lib cornerMOSlv.lib mos_tt
.temp 27
