* a deck of our own
.lib /nowhere/cornerMOSlv.lib mos_ss
.option seed=1 
.temp -40.0
.param vdd=1.08
.param fanout=10.0
.param freq=300000000.0
.include cells.spice
.param vdd=1.2 fanout=1 freq=100e6
