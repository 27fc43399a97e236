* stand-in for signoff's header at its slow corner
.lib cornerMOSlv.lib mos_ss
.temp 125
.option seed=1
.param vdd=1.08
