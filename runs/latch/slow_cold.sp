* slow_cold corner: slow MOS at -40 C
.lib cornerMOSlv.lib mos_ss
.temp -40
