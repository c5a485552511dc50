* chain_pfal_meas: written by tclsh tcl/write_views.tcl
* the chain of chain_pfal.sp, read by ngspice's own measures

.param vdd=1.2 fanout=1 freq=100e6
.param period={1/freq} quarter={0.25/freq} step={1/(400*freq)}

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
.csparam chain_period={period}
.csparam chain_vdd={vdd}

.control
run
let period = chain_period
let amplitude = chain_vdd
let quarter = period/4
let p_pwr = -v(pwr3)*i(vpc3)
let p_ref = -v(vdd3)*i(vvdd3)
let p_vss = -v(vss3)*i(vvss3)
let p_ports = v(a3)*i(va3) + v(an3)*i(van3) + v(y3)*i(vy3) + v(yn3)*i(vyn3)
let e_from = 2*period + 3*quarter
let e_to = e_from + 32*period
meas tran e_pwr integ p_pwr from=$&e_from to=$&e_to
meas tran e_ref integ p_ref from=$&e_from to=$&e_to
meas tran e_vss integ p_vss from=$&e_from to=$&e_to
meas tran e_ports integ p_ports from=$&e_from to=$&e_to
let check_energy_pwr_fj = 1e15*e_pwr/32
let check_energy_ref_fj = 1e15*e_ref/32
let check_energy_ports_fj = 1e15*e_ports/32
let check_energy_fj = 1e15*(e_pwr + e_ref + e_vss + e_ports)/32
let q_to = quarter
let a_from = 3*quarter
let a_to = 4*quarter
meas tran q_out integ i(vey) from=0 to=$&q_to
meas tran q_in integ i(veas) from=$&a_from to=$&a_to
let check_c_out_ff = 1e15*abs(q_out)/amplitude
let check_c_in_ff = 1e15*abs(q_in)/amplitude
let reference = 0
let high = 1e3
let low = -1e3
let wrong = 0
let w_from = 2*period + 4*quarter + 0.1*quarter
let w_to = 2*period + 4*quarter + quarter
let w_mid = 2*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 3*period + 4*quarter + 0.1*quarter
let w_to = 3*period + 4*quarter + quarter
let w_mid = 3*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 4*period + 4*quarter + 0.1*quarter
let w_to = 4*period + 4*quarter + quarter
let w_mid = 4*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 5*period + 4*quarter + 0.1*quarter
let w_to = 5*period + 4*quarter + quarter
let w_mid = 5*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 6*period + 4*quarter + 0.1*quarter
let w_to = 6*period + 4*quarter + quarter
let w_mid = 6*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 7*period + 4*quarter + 0.1*quarter
let w_to = 7*period + 4*quarter + quarter
let w_mid = 7*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 8*period + 4*quarter + 0.1*quarter
let w_to = 8*period + 4*quarter + quarter
let w_mid = 8*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 9*period + 4*quarter + 0.1*quarter
let w_to = 9*period + 4*quarter + quarter
let w_mid = 9*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 10*period + 4*quarter + 0.1*quarter
let w_to = 10*period + 4*quarter + quarter
let w_mid = 10*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 11*period + 4*quarter + 0.1*quarter
let w_to = 11*period + 4*quarter + quarter
let w_mid = 11*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 12*period + 4*quarter + 0.1*quarter
let w_to = 12*period + 4*quarter + quarter
let w_mid = 12*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 13*period + 4*quarter + 0.1*quarter
let w_to = 13*period + 4*quarter + quarter
let w_mid = 13*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 14*period + 4*quarter + 0.1*quarter
let w_to = 14*period + 4*quarter + quarter
let w_mid = 14*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 15*period + 4*quarter + 0.1*quarter
let w_to = 15*period + 4*quarter + quarter
let w_mid = 15*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 16*period + 4*quarter + 0.1*quarter
let w_to = 16*period + 4*quarter + quarter
let w_mid = 16*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 17*period + 4*quarter + 0.1*quarter
let w_to = 17*period + 4*quarter + quarter
let w_mid = 17*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 18*period + 4*quarter + 0.1*quarter
let w_to = 18*period + 4*quarter + quarter
let w_mid = 18*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 19*period + 4*quarter + 0.1*quarter
let w_to = 19*period + 4*quarter + quarter
let w_mid = 19*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 20*period + 4*quarter + 0.1*quarter
let w_to = 20*period + 4*quarter + quarter
let w_mid = 20*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 21*period + 4*quarter + 0.1*quarter
let w_to = 21*period + 4*quarter + quarter
let w_mid = 21*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 22*period + 4*quarter + 0.1*quarter
let w_to = 22*period + 4*quarter + quarter
let w_mid = 22*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 23*period + 4*quarter + 0.1*quarter
let w_to = 23*period + 4*quarter + quarter
let w_mid = 23*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 24*period + 4*quarter + 0.1*quarter
let w_to = 24*period + 4*quarter + quarter
let w_mid = 24*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 25*period + 4*quarter + 0.1*quarter
let w_to = 25*period + 4*quarter + quarter
let w_mid = 25*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 26*period + 4*quarter + 0.1*quarter
let w_to = 26*period + 4*quarter + quarter
let w_mid = 26*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 27*period + 4*quarter + 0.1*quarter
let w_to = 27*period + 4*quarter + quarter
let w_mid = 27*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 28*period + 4*quarter + 0.1*quarter
let w_to = 28*period + 4*quarter + quarter
let w_mid = 28*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 29*period + 4*quarter + 0.1*quarter
let w_to = 29*period + 4*quarter + quarter
let w_mid = 29*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 30*period + 4*quarter + 0.1*quarter
let w_to = 30*period + 4*quarter + quarter
let w_mid = 30*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 31*period + 4*quarter + 0.1*quarter
let w_to = 31*period + 4*quarter + quarter
let w_mid = 31*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 32*period + 4*quarter + 0.1*quarter
let w_to = 32*period + 4*quarter + quarter
let w_mid = 32*period + 4*quarter + 0.5*quarter
meas tran t_min min v(y3) from=$&w_from to=$&w_to
meas tran t_max max v(y3) from=$&w_from to=$&w_to
meas tran o_min min v(yn3) from=$&w_from to=$&w_to
meas tran o_max max v(yn3) from=$&w_from to=$&w_to
meas tran t_mid find v(y3) at=$&w_mid
meas tran o_mid find v(yn3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let w_from = 33*period + 4*quarter + 0.1*quarter
let w_to = 33*period + 4*quarter + quarter
let w_mid = 33*period + 4*quarter + 0.5*quarter
meas tran t_min min v(yn3) from=$&w_from to=$&w_to
meas tran t_max max v(yn3) from=$&w_from to=$&w_to
meas tran o_min min v(y3) from=$&w_from to=$&w_to
meas tran o_max max v(y3) from=$&w_from to=$&w_to
meas tran t_mid find v(yn3) at=$&w_mid
meas tran o_mid find v(y3) at=$&w_mid
let t_level = (t_min - reference)/amplitude
let t_at_mid = (t_mid - reference)/amplitude
let o_level = abs(o_max - reference)/amplitude
if abs(o_min - reference)/amplitude > o_level
let o_level = abs(o_min - reference)/amplitude
end
if t_level < high
let high = t_level
end
if o_level > low
let low = o_level
end
if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5
let wrong = wrong + 1
end
let check_hold_high_pct = 100*high
let check_hold_low_pct = 100*low
let check_errors = wrong
print check_errors
print check_hold_high_pct
print check_hold_low_pct
print check_energy_fj
print check_energy_pwr_fj
print check_energy_ref_fj
print check_energy_ports_fj
print check_c_out_ff
print check_c_in_ff
.endc
.end
