* chain_static: written by tclsh tcl/write_views.tcl
* five stages of sg13g2_inv_1 on the adiabatic chains' bits, one a period, stage 3 measured; stimulus x^7 + x^6 + 1 from seed 0x5b

.param vdd=1.2 fanout=1 freq=100e6
.param period={1/freq} step={1/(200*freq)} ramp=50e-12

* stimulus into stage 1
VA0 y0 0 PWL(
+ 0 {vdd}
+ {2*period} {vdd}
+ {2*period+ramp} 0
+ {3*period} 0
+ {3*period+ramp} {vdd}
+ {5*period} {vdd}
+ {5*period+ramp} 0
+ {8*period} 0
+ {8*period+ramp} {vdd}
+ {10*period} {vdd}
+ {10*period+ramp} 0
+ {11*period} 0
+ {11*period+ramp} {vdd}
+ {12*period} {vdd}
+ {12*period+ramp} 0
+ {14*period} 0
+ {14*period+ramp} {vdd}
+ {15*period} {vdd}
+ {15*period+ramp} 0
+ {16*period} 0
+ {16*period+ramp} {vdd}
+ {19*period} {vdd}
+ {19*period+ramp} 0
+ {20*period} 0
+ {20*period+ramp} {vdd}
+ {23*period} {vdd}
+ {23*period+ramp} 0
+ {25*period} 0
+ {25*period+ramp} {vdd}
+ {27*period} {vdd}
+ {27*period+ramp} 0
+ {29*period} 0
+ {29*period+ramp} {vdd}
+ {30*period} {vdd}
+ {30*period+ramp} 0
+ {31*period} 0
+ {31*period+ramp} {vdd}
+ {32*period} {vdd}
+ {32*period+ramp} 0
+ {33*period} 0
+ {33*period+ramp} {vdd}
+ )

* supplies; stage 3 has its own
VVDD vdd 0 {vdd}
VVSS vss 0 0
VVDD3 vdd3 0 {vdd}
VVSS3 vss3 0 0

* stages; 0 V sources measure every signal terminal of stage 3
X1 y1 y0 vdd vss sg13g2_inv_1
X2 y2 y1 vdd vss sg13g2_inv_1
VA3 y2 a3 0
X3 y3 a3 vdd3 vss3 sg13g2_inv_1
VY3 y3x y3 0
X4 y4 y3x vdd vss sg13g2_inv_1 m={fanout}
X5 y5 y4 vdd vss sg13g2_inv_1 m={fanout}
X6 y6 y5 vdd vss sg13g2_inv_1 m={fanout}

* signoff runs decks that hold one of the library's cells; the tap holds
* no devices and only adds its rail capacitance to the shared supply
XT vss vdd vss ulrec_tap_1

* Gear with a tight truncation error, because the step of T/200 spans a
* whole edge below 100 MHz and the default settings then read the energy
* of stage 3 several times too high at 1 MHz
.option trtol=1 method=gear
.tran {step} {35*period} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata chain_static.dat v(vdd3) i(vvdd3) v(vss3) i(vvss3) v(a3) i(va3) v(y3) i(vy3) v(y1) v(y2) v(y4) v(y5)
.endc
.end
