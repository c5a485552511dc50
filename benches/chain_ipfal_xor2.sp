* chain_ipfal_xor2: written by tclsh tcl/write_views.tcl
* ulrec_ipfal_xor2_1 as stage 3, each input pair from two stages of ulrec_ipfal_inv_1 and three after it; stimulus a de Bruijn sequence of order 2 over the 4 input states, 2 settling and 17 judged periods

.param vdd=1.2 fanout=1 freq=100e6
.param period={1/freq} quarter={0.25/freq} step={1/(200*freq)}

* power clocks: stage k on phase k mod 4, shared by the input paths, a load stage after the last
VPC1 pc1 0 PULSE({vdd} 0 {1*quarter} {quarter} {quarter} {quarter} {period})
VPC2 pc2 0 PULSE({vdd} 0 {2*quarter} {quarter} {quarter} {quarter} {period})
VPC3 pwr3 0 PULSE({vdd} 0 {3*quarter} {quarter} {quarter} {quarter} {period})
VPC4 pc4 0 PULSE({vdd} 0 {0*quarter} {quarter} {quarter} {quarter} {period})
VPC5 pc5 0 PULSE({vdd} 0 {1*quarter} {quarter} {quarter} {quarter} {period})
VPC6 pc6 0 PULSE({vdd} 0 {2*quarter} {quarter} {quarter} {quarter} {period})

* stimulus into stage 1 of each input path, phase 0
VA0 y0a 0 PWL(
+ 0 {vdd}
+ {2*period} {vdd}
+ {2*period+quarter} 0
+ {2*period+2*quarter} 0
+ {2*period+3*quarter} {vdd}
+ {3*period} {vdd}
+ {3*period+quarter} 0
+ {3*period+2*quarter} 0
+ {3*period+3*quarter} {vdd}
+ {4*period} {vdd}
+ {4*period+quarter} 0
+ {4*period+2*quarter} 0
+ {4*period+3*quarter} {vdd}
+ {5*period} {vdd}
+ {5*period+quarter} 0
+ {5*period+2*quarter} 0
+ {5*period+3*quarter} {vdd}
+ {7*period} {vdd}
+ {7*period+quarter} 0
+ {7*period+2*quarter} 0
+ {7*period+3*quarter} {vdd}
+ {9*period} {vdd}
+ {9*period+quarter} 0
+ {9*period+2*quarter} 0
+ {9*period+3*quarter} {vdd}
+ {10*period} {vdd}
+ {10*period+quarter} 0
+ {10*period+2*quarter} 0
+ {10*period+3*quarter} {vdd}
+ {12*period} {vdd}
+ {12*period+quarter} 0
+ {12*period+2*quarter} 0
+ {12*period+3*quarter} {vdd}
+ {18*period} {vdd}
+ {18*period+quarter} 0
+ {18*period+2*quarter} 0
+ {18*period+3*quarter} {vdd}
+ )
VAN0 yn0a 0 PWL(
+ 0 {vdd}
+ {0*period+quarter} 0
+ {0*period+2*quarter} 0
+ {0*period+3*quarter} {vdd}
+ {1*period} {vdd}
+ {1*period+quarter} 0
+ {1*period+2*quarter} 0
+ {1*period+3*quarter} {vdd}
+ {6*period} {vdd}
+ {6*period+quarter} 0
+ {6*period+2*quarter} 0
+ {6*period+3*quarter} {vdd}
+ {8*period} {vdd}
+ {8*period+quarter} 0
+ {8*period+2*quarter} 0
+ {8*period+3*quarter} {vdd}
+ {11*period} {vdd}
+ {11*period+quarter} 0
+ {11*period+2*quarter} 0
+ {11*period+3*quarter} {vdd}
+ {13*period} {vdd}
+ {13*period+quarter} 0
+ {13*period+2*quarter} 0
+ {13*period+3*quarter} {vdd}
+ {14*period} {vdd}
+ {14*period+quarter} 0
+ {14*period+2*quarter} 0
+ {14*period+3*quarter} {vdd}
+ {15*period} {vdd}
+ {15*period+quarter} 0
+ {15*period+2*quarter} 0
+ {15*period+3*quarter} {vdd}
+ {16*period} {vdd}
+ {16*period+quarter} 0
+ {16*period+2*quarter} 0
+ {16*period+3*quarter} {vdd}
+ {17*period} {vdd}
+ {17*period+quarter} 0
+ {17*period+2*quarter} 0
+ {17*period+3*quarter} {vdd}
+ )
VB0 y0b 0 PWL(
+ 0 {vdd}
+ {2*period} {vdd}
+ {2*period+quarter} 0
+ {2*period+2*quarter} 0
+ {2*period+3*quarter} {vdd}
+ {3*period} {vdd}
+ {3*period+quarter} 0
+ {3*period+2*quarter} 0
+ {3*period+3*quarter} {vdd}
+ {5*period} {vdd}
+ {5*period+quarter} 0
+ {5*period+2*quarter} 0
+ {5*period+3*quarter} {vdd}
+ {6*period} {vdd}
+ {6*period+quarter} 0
+ {6*period+2*quarter} 0
+ {6*period+3*quarter} {vdd}
+ {7*period} {vdd}
+ {7*period+quarter} 0
+ {7*period+2*quarter} 0
+ {7*period+3*quarter} {vdd}
+ {11*period} {vdd}
+ {11*period+quarter} 0
+ {11*period+2*quarter} 0
+ {11*period+3*quarter} {vdd}
+ {14*period} {vdd}
+ {14*period+quarter} 0
+ {14*period+2*quarter} 0
+ {14*period+3*quarter} {vdd}
+ {15*period} {vdd}
+ {15*period+quarter} 0
+ {15*period+2*quarter} 0
+ {15*period+3*quarter} {vdd}
+ {18*period} {vdd}
+ {18*period+quarter} 0
+ {18*period+2*quarter} 0
+ {18*period+3*quarter} {vdd}
+ )
VBN0 yn0b 0 PWL(
+ 0 {vdd}
+ {0*period+quarter} 0
+ {0*period+2*quarter} 0
+ {0*period+3*quarter} {vdd}
+ {1*period} {vdd}
+ {1*period+quarter} 0
+ {1*period+2*quarter} 0
+ {1*period+3*quarter} {vdd}
+ {4*period} {vdd}
+ {4*period+quarter} 0
+ {4*period+2*quarter} 0
+ {4*period+3*quarter} {vdd}
+ {8*period} {vdd}
+ {8*period+quarter} 0
+ {8*period+2*quarter} 0
+ {8*period+3*quarter} {vdd}
+ {9*period} {vdd}
+ {9*period+quarter} 0
+ {9*period+2*quarter} 0
+ {9*period+3*quarter} {vdd}
+ {10*period} {vdd}
+ {10*period+quarter} 0
+ {10*period+2*quarter} 0
+ {10*period+3*quarter} {vdd}
+ {12*period} {vdd}
+ {12*period+quarter} 0
+ {12*period+2*quarter} 0
+ {12*period+3*quarter} {vdd}
+ {13*period} {vdd}
+ {13*period+quarter} 0
+ {13*period+2*quarter} 0
+ {13*period+3*quarter} {vdd}
+ {16*period} {vdd}
+ {16*period+quarter} 0
+ {16*period+2*quarter} 0
+ {16*period+3*quarter} {vdd}
+ {17*period} {vdd}
+ {17*period+quarter} 0
+ {17*period+2*quarter} 0
+ {17*period+3*quarter} {vdd}
+ )

* supplies; stage 3 has its own
VVDD vdd 0 {vdd}
VVSS vss 0 0
VVDD3 vdd3 0 {vdd}
VVSS3 vss3 0 0

* input paths
X1A y0a yn0a pc1 y1a yn1a vdd vss ulrec_ipfal_inv_1
X2A y1a yn1a pc2 y2a yn2a vdd vss ulrec_ipfal_inv_1
X1B y0b yn0b pc1 y1b yn1b vdd vss ulrec_ipfal_inv_1
X2B y1b yn1b pc2 y2b yn2b vdd vss ulrec_ipfal_inv_1

* stage 3; 0 V sources measure every signal terminal
VA3 y2a a3 0
VAN3 yn2a an3 0
VB3 y2b b3 0
VBN3 yn2b bn3 0
X3 a3 an3 b3 bn3 pwr3 y3 yn3 vdd3 vss3 ulrec_ipfal_xor2_1
VY3 y3x y3 0
VYN3 yn3x yn3 0

* stages 4 and 5 and the load stage after them
X4 y3x yn3x pc4 y4 yn4 vdd vss ulrec_ipfal_inv_1 m={fanout}
X5 y4 yn4 pc5 y5 yn5 vdd vss ulrec_ipfal_inv_1 m={fanout}
X6 y5 yn5 pc6 y6 yn6 vdd vss ulrec_ipfal_inv_1 m={fanout}

.tran {step} {20*period} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata chain.dat v(pwr3) i(vpc3) v(vdd3) i(vvdd3) v(vss3) i(vvss3) v(a3) i(va3) v(an3) i(van3) v(b3) i(vb3) v(bn3) i(vbn3) v(y3) i(vy3) v(yn3) i(vyn3) v(y1a) v(yn1a) v(y2a) v(yn2a) v(y1b) v(yn1b) v(y2b) v(yn2b) v(y4) v(yn4) v(y5) v(yn5)
.endc
.end
