* chain_pfal_coupled: written by tclsh tcl/write_views.tcl
* the coupled chain: five stages of ulrec_pfal_inv_1, stage 3 measured, {wire} from every net between stages to vss and {coupling} between its two rails; stimulus x^7 + x^6 + 1 from seed 0x5b

.param vdd=1.2 fanout=1 freq=100e6 wire=2e-15 coupling=1e-15
.param period={1/freq} quarter={0.25/freq} step={1/(200*freq)}

* power clocks: stage k on phase k mod 4, a load stage after the last
VPC1 pc1 0 PULSE(0 {vdd} {1*quarter} {quarter} {quarter} {quarter} {period})
VPC2 pc2 0 PULSE(0 {vdd} {2*quarter} {quarter} {quarter} {quarter} {period})
VPC3 pwr3 0 PULSE(0 {vdd} {3*quarter} {quarter} {quarter} {quarter} {period})
VPC4 pc4 0 PULSE(0 {vdd} {0*quarter} {quarter} {quarter} {quarter} {period})
VPC5 pc5 0 PULSE(0 {vdd} {1*quarter} {quarter} {quarter} {quarter} {period})
VPC6 pc6 0 PULSE(0 {vdd} {2*quarter} {quarter} {quarter} {quarter} {period})

* stimulus into stage 1, phase 0
VA0 y0 0 PWL(
+ 0 0
+ {0*period+quarter} {vdd}
+ {0*period+2*quarter} {vdd}
+ {0*period+3*quarter} 0
+ {1*period} 0
+ {1*period+quarter} {vdd}
+ {1*period+2*quarter} {vdd}
+ {1*period+3*quarter} 0
+ {3*period} 0
+ {3*period+quarter} {vdd}
+ {3*period+2*quarter} {vdd}
+ {3*period+3*quarter} 0
+ {4*period} 0
+ {4*period+quarter} {vdd}
+ {4*period+2*quarter} {vdd}
+ {4*period+3*quarter} 0
+ {8*period} 0
+ {8*period+quarter} {vdd}
+ {8*period+2*quarter} {vdd}
+ {8*period+3*quarter} 0
+ {9*period} 0
+ {9*period+quarter} {vdd}
+ {9*period+2*quarter} {vdd}
+ {9*period+3*quarter} 0
+ {11*period} 0
+ {11*period+quarter} {vdd}
+ {11*period+2*quarter} {vdd}
+ {11*period+3*quarter} 0
+ {14*period} 0
+ {14*period+quarter} {vdd}
+ {14*period+2*quarter} {vdd}
+ {14*period+3*quarter} 0
+ {16*period} 0
+ {16*period+quarter} {vdd}
+ {16*period+2*quarter} {vdd}
+ {16*period+3*quarter} 0
+ {17*period} 0
+ {17*period+quarter} {vdd}
+ {17*period+2*quarter} {vdd}
+ {17*period+3*quarter} 0
+ {18*period} 0
+ {18*period+quarter} {vdd}
+ {18*period+2*quarter} {vdd}
+ {18*period+3*quarter} 0
+ {20*period} 0
+ {20*period+quarter} {vdd}
+ {20*period+2*quarter} {vdd}
+ {20*period+3*quarter} 0
+ {21*period} 0
+ {21*period+quarter} {vdd}
+ {21*period+2*quarter} {vdd}
+ {21*period+3*quarter} 0
+ {22*period} 0
+ {22*period+quarter} {vdd}
+ {22*period+2*quarter} {vdd}
+ {22*period+3*quarter} 0
+ {25*period} 0
+ {25*period+quarter} {vdd}
+ {25*period+2*quarter} {vdd}
+ {25*period+3*quarter} 0
+ {26*period} 0
+ {26*period+quarter} {vdd}
+ {26*period+2*quarter} {vdd}
+ {26*period+3*quarter} 0
+ {29*period} 0
+ {29*period+quarter} {vdd}
+ {29*period+2*quarter} {vdd}
+ {29*period+3*quarter} 0
+ {31*period} 0
+ {31*period+quarter} {vdd}
+ {31*period+2*quarter} {vdd}
+ {31*period+3*quarter} 0
+ {33*period} 0
+ {33*period+quarter} {vdd}
+ {33*period+2*quarter} {vdd}
+ {33*period+3*quarter} 0
+ )
VAN0 yn0 0 PWL(
+ 0 0
+ {2*period} 0
+ {2*period+quarter} {vdd}
+ {2*period+2*quarter} {vdd}
+ {2*period+3*quarter} 0
+ {5*period} 0
+ {5*period+quarter} {vdd}
+ {5*period+2*quarter} {vdd}
+ {5*period+3*quarter} 0
+ {6*period} 0
+ {6*period+quarter} {vdd}
+ {6*period+2*quarter} {vdd}
+ {6*period+3*quarter} 0
+ {7*period} 0
+ {7*period+quarter} {vdd}
+ {7*period+2*quarter} {vdd}
+ {7*period+3*quarter} 0
+ {10*period} 0
+ {10*period+quarter} {vdd}
+ {10*period+2*quarter} {vdd}
+ {10*period+3*quarter} 0
+ {12*period} 0
+ {12*period+quarter} {vdd}
+ {12*period+2*quarter} {vdd}
+ {12*period+3*quarter} 0
+ {13*period} 0
+ {13*period+quarter} {vdd}
+ {13*period+2*quarter} {vdd}
+ {13*period+3*quarter} 0
+ {15*period} 0
+ {15*period+quarter} {vdd}
+ {15*period+2*quarter} {vdd}
+ {15*period+3*quarter} 0
+ {19*period} 0
+ {19*period+quarter} {vdd}
+ {19*period+2*quarter} {vdd}
+ {19*period+3*quarter} 0
+ {23*period} 0
+ {23*period+quarter} {vdd}
+ {23*period+2*quarter} {vdd}
+ {23*period+3*quarter} 0
+ {24*period} 0
+ {24*period+quarter} {vdd}
+ {24*period+2*quarter} {vdd}
+ {24*period+3*quarter} 0
+ {27*period} 0
+ {27*period+quarter} {vdd}
+ {27*period+2*quarter} {vdd}
+ {27*period+3*quarter} 0
+ {28*period} 0
+ {28*period+quarter} {vdd}
+ {28*period+2*quarter} {vdd}
+ {28*period+3*quarter} 0
+ {30*period} 0
+ {30*period+quarter} {vdd}
+ {30*period+2*quarter} {vdd}
+ {30*period+3*quarter} 0
+ {32*period} 0
+ {32*period+quarter} {vdd}
+ {32*period+2*quarter} {vdd}
+ {32*period+3*quarter} 0
+ )

* supplies; stage 3 has its own
VVDD vdd 0 {vdd}
VVSS vss 0 0
VVDD3 vdd3 0 {vdd}
VVSS3 vss3 0 0

* stages; 0 V sources measure every signal terminal of stage 3
X1 y0 yn0 pc1 y1 yn1 vdd vss ulrec_pfal_inv_1
X2 y1 yn1 pc2 y2 yn2 vdd vss ulrec_pfal_inv_1
VA3 y2 a3 0
VAN3 yn2 an3 0
X3 a3 an3 pwr3 y3 yn3 vdd3 vss3 ulrec_pfal_inv_1
VY3 y3x y3 0
VYN3 yn3x yn3 0
X4 y3x yn3x pc4 y4 yn4 vdd vss ulrec_pfal_inv_1 m={fanout}
X5 y4 yn4 pc5 y5 yn5 vdd vss ulrec_pfal_inv_1 m={fanout}
X6 y5 yn5 pc6 y6 yn6 vdd vss ulrec_pfal_inv_1 m={fanout}

* wire on every net between stages
CWY1 y1 vss {wire}
CWYN1 yn1 vss {wire}
CWY2 y2 vss {wire}
CWYN2 yn2 vss {wire}
CWY3X y3x vss {wire}
CWYN3X yn3x vss {wire}
CWY4 y4 vss {wire}
CWYN4 yn4 vss {wire}
CWY5 y5 vss {wire}
CWYN5 yn5 vss {wire}
CCY1 y1 yn1 {coupling}
CCY2 y2 yn2 {coupling}
CCY3X y3x yn3x {coupling}
CCY4 y4 yn4 {coupling}
CCY5 y5 yn5 {coupling}

* energy estimate: a replica of stage 3, apart from the chain
VEU eu 0 0
VEK ek 0 0
VED ed 0 0
VEON eon 0 1
VEH eh 0 1
VEG1 eg1 0 PWL(0 0 {quarter} 1 {2*quarter} 0)
VEG2 eg2 0 PWL(0 0 {2*quarter} 0 {3*quarter} 1)
VEG3 eg3 0 PWL(0 0 {3*quarter} 0 {4*quarter} 1)
BEP ept 0 V=0+(vdd-0)*(v(eg1)+v(eu))
VEPS ept ep 0
VEY ept eyp 0
REY eyp ey 1m
BEA eat 0 V=0+(vdd-0)*v(eg3)
VEAS eat ea 0
BEAN eant 0 V=0+(vdd-0)*v(eon)*(1-v(eg2))
VEANS eant ean 0
BEN eynt 0 V=0+(0-0)*v(eh)
VEN eynt eyn 0
VEDD edd 0 {vdd}
VESS ess 0 0
XE ea ean ep ey eyn edd ess ulrec_pfal_inv_1
BEI ey 0 I=v(ed)*1e-15*4*freq*vdd*pow(2,v(ek))
VEVD evd 0 {vdd}
XEVT 0 0 evt evd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
IEVT 0 evt 4.61538e-07

.tran {step} {35*period} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata chain.dat v(pwr3) i(vpc3) v(vdd3) i(vvdd3) v(vss3) i(vvss3) v(a3) i(va3) v(an3) i(van3) v(y3) i(vy3) v(yn3) i(vyn3) v(y1) v(yn1) v(y2) v(yn2) v(y4) v(yn4) v(y5) v(yn5) i(vey) i(veas)
alter veon dc = 0
alter veh dc = 0
dc veu 0 1 0.025
wrdata estimate_leakage.dat v(eu) v(ep) i(veps) v(ey) i(vey) v(ea) i(veas) v(ean) i(veans) v(eyn) i(ven) v(edd) i(vedd) v(evt)
alter rey 1e15
alter veh dc = 1
alter veon dc = 1
alter ved dc = 1
dc veu 0 1 0.025 vek 0 7 1
wrdata estimate_charge.dat v(eu) v(ek) v(ep) v(ey)
alter veon dc = 0
alter ved dc = -1
dc veu 0 1 0.025 vek 0 7 1
wrdata estimate_recover.dat v(eu) v(ek) v(ep) v(ey)
.endc
.end
