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
.endc
.end
