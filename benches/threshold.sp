* threshold: thresholds and follower levels of sg13_lv_nmos and sg13_lv_pmos

.param vdd=1.2
* threshold current, 100 nA per square of channel (W/L = 1/0.13)
.param ith=769.23n

* thresholds: drain at vdd, source and bulk on their rail, gate swept
* (the PMOS gate by its distance below vdd)
VG g 0 0
VDN dn 0 {vdd}
XN1 dn g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VSP sp 0 {vdd}
BGP gp 0 V={vdd}-v(g)
XP1 0 gp sp sp sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* followers at the threshold current: the highest level that an NMOS with
* gate and drain at vdd lifts its source to, and the lowest level that a
* PMOS with gate and drain at 0 lets its source fall to, bulks on the rails
VDF vf 0 {vdd}
XN2 vf vf ns 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
IN ns 0 {ith}
XP2 0 0 ps vf sg13_lv_pmos w=1u l=0.13u ng=1 m=1
IP vf ps {ith}

* followers against length, W = 0.96 um, at 100 nA a square
XNF0P13 vf vf nf0p13 0 sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
INF0P13 nf0p13 0 {100n*0.96/0.13}
XNF0P18 vf vf nf0p18 0 sg13_lv_nmos w=0.96u l=0.18u ng=1 m=1
INF0P18 nf0p18 0 {100n*0.96/0.18}
XNF0P25 vf vf nf0p25 0 sg13_lv_nmos w=0.96u l=0.25u ng=1 m=1
INF0P25 nf0p25 0 {100n*0.96/0.25}
XNF0P35 vf vf nf0p35 0 sg13_lv_nmos w=0.96u l=0.35u ng=1 m=1
INF0P35 nf0p35 0 {100n*0.96/0.35}
XNF0P50 vf vf nf0p50 0 sg13_lv_nmos w=0.96u l=0.50u ng=1 m=1
INF0P50 nf0p50 0 {100n*0.96/0.50}
XPF0P13 0 0 pf0p13 vf sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
IPF0P13 vf pf0p13 {100n*0.96/0.13}
XPF0P18 0 0 pf0p18 vf sg13_lv_pmos w=0.96u l=0.18u ng=1 m=1
IPF0P18 vf pf0p18 {100n*0.96/0.18}
XPF0P25 0 0 pf0p25 vf sg13_lv_pmos w=0.96u l=0.25u ng=1 m=1
IPF0P25 vf pf0p25 {100n*0.96/0.25}
XPF0P35 0 0 pf0p35 vf sg13_lv_pmos w=0.96u l=0.35u ng=1 m=1
IPF0P35 vf pf0p35 {100n*0.96/0.35}
XPF0P50 0 0 pf0p50 vf sg13_lv_pmos w=0.96u l=0.50u ng=1 m=1
IPF0P50 vf pf0p50 {100n*0.96/0.50}

* thresholds against length: W = 0.96 um, drain 50 mV from the source, each
* NMOS drain and PMOS source on a supply of its own to read its current
VDN0P13 dn0p13 0 50m
VDN0P18 dn0p18 0 50m
VDN0P25 dn0p25 0 50m
VDN0P35 dn0p35 0 50m
VDN0P50 dn0p50 0 50m
XN0P13 dn0p13 g 0 0 sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XN0P18 dn0p18 g 0 0 sg13_lv_nmos w=0.96u l=0.18u ng=1 m=1
XN0P25 dn0p25 g 0 0 sg13_lv_nmos w=0.96u l=0.25u ng=1 m=1
XN0P35 dn0p35 g 0 0 sg13_lv_nmos w=0.96u l=0.35u ng=1 m=1
XN0P50 dn0p50 g 0 0 sg13_lv_nmos w=0.96u l=0.50u ng=1 m=1

VDP dp 0 {vdd-50m}
VSP0P13 sp0p13 0 {vdd}
VSP0P18 sp0p18 0 {vdd}
VSP0P25 sp0p25 0 {vdd}
VSP0P35 sp0p35 0 {vdd}
VSP0P50 sp0p50 0 {vdd}
XP0P13 dp gp sp0p13 sp0p13 sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XP0P18 dp gp sp0p18 sp0p18 sg13_lv_pmos w=0.96u l=0.18u ng=1 m=1
XP0P25 dp gp sp0p25 sp0p25 sg13_lv_pmos w=0.96u l=0.25u ng=1 m=1
XP0P35 dp gp sp0p35 sp0p35 sg13_lv_pmos w=0.96u l=0.35u ng=1 m=1
XP0P50 dp gp sp0p50 sp0p50 sg13_lv_pmos w=0.96u l=0.50u ng=1 m=1

* signoff runs decks that hold one of the library's cells; the tap holds no
* devices and changes nothing here
XT vf vf 0 ulrec_tap_1

.control
dc VG 0 1.3 1m
let in = -i(vdn)
let ip = -i(vsp)
meas dc vtn find v(g) when in=769.23e-9
meas dc vtp find v(g) when ip=769.23e-9
meas dc ceiling_n find v(ns) at=0
meas dc floor_p find v(ps) at=0

* drain current a square of channel
let square_n0p13 = -i(vdn0p13)*0.13/0.96
let square_n0p18 = -i(vdn0p18)*0.18/0.96
let square_n0p25 = -i(vdn0p25)*0.25/0.96
let square_n0p35 = -i(vdn0p35)*0.35/0.96
let square_n0p50 = -i(vdn0p50)*0.50/0.96
let square_p0p13 = -i(vsp0p13)*0.13/0.96
let square_p0p18 = -i(vsp0p18)*0.18/0.96
let square_p0p25 = -i(vsp0p25)*0.25/0.96
let square_p0p35 = -i(vsp0p35)*0.35/0.96
let square_p0p50 = -i(vsp0p50)*0.50/0.96
meas dc vtn_l0p13 find v(g) when square_n0p13=100e-9
meas dc vtn_l0p18 find v(g) when square_n0p18=100e-9
meas dc vtn_l0p25 find v(g) when square_n0p25=100e-9
meas dc vtn_l0p35 find v(g) when square_n0p35=100e-9
meas dc vtn_l0p50 find v(g) when square_n0p50=100e-9
meas dc vtp_l0p13 find v(g) when square_p0p13=100e-9
meas dc vtp_l0p18 find v(g) when square_p0p18=100e-9
meas dc vtp_l0p25 find v(g) when square_p0p25=100e-9
meas dc vtp_l0p35 find v(g) when square_p0p35=100e-9
meas dc vtp_l0p50 find v(g) when square_p0p50=100e-9

meas dc ceiling_n_l0p13 find v(nf0p13) at=0
meas dc ceiling_n_l0p18 find v(nf0p18) at=0
meas dc ceiling_n_l0p25 find v(nf0p25) at=0
meas dc ceiling_n_l0p35 find v(nf0p35) at=0
meas dc ceiling_n_l0p50 find v(nf0p50) at=0
meas dc floor_p_l0p13 find v(pf0p13) at=0
meas dc floor_p_l0p18 find v(pf0p18) at=0
meas dc floor_p_l0p25 find v(pf0p25) at=0
meas dc floor_p_l0p35 find v(pf0p35) at=0
meas dc floor_p_l0p50 find v(pf0p50) at=0

* raw sweep for a second reading of the crossings (tests/threshold.test)
set wr_singlescale
set wr_vecnames
wrdata threshold_sweep.dat i(vdn0p13) i(vdn0p18) i(vdn0p25) i(vdn0p35) i(vdn0p50) i(vsp0p13) i(vsp0p18) i(vsp0p25) i(vsp0p35) i(vsp0p50)
.endc
.end
