* Saturation probes of the signal-path devices

* Copy one device's terminal voltages onto an unloaded twin, whose operating-point values ngspice
* can save in a transient. The drawn core renumbers its own devices, so they can't be probed, and
* its inner nets carry the flat names of the extraction (xamp_casc for xamp/CASC).
.subckt twin_nmos d g s b w=1u l=0.13u ng=1
ed dt 0 d 0 1
eg gt 0 g 0 1
es st 0 s 0 1
eb bt 0 b 0 1
xm dt gt st bt sg13_lv_nmos w={w} l={l} ng={ng}
.ends twin_nmos

* Twins, sized as the schematics
xtwin_m1 xtop.xcore.xamp_casc xtop.xcore.xamp_gate xtop.s 0 twin_nmos w=120u l=0.13u ng=24
xtwin_m1c out xtop.xcore.xamp_cascodegate xtop.xcore.xamp_casc 0 twin_nmos w=360u l=0.13u ng=72
xtwin_m2 xtop.xcore.xcomp_drain2 xtop.xcore.xcomp_gate2 xtop.xcore.xcomp_source2 0 twin_nmos w=10.4u l=0.35u ng=4
xtwin_m3 vdd xtop.xcore.xcomp_drain2 xtop.xcore.xcomp_source3 0 twin_nmos w=60u l=0.5u ng=12
xtwin_msink xtop.xcore.xcomp_source3 xtop.xcore.vb3 0 0 twin_nmos w=80u l=0.5u ng=16
xtwin_m4 vdd xtop.xbuf.gate xtop.xbuf.source xtop.xbuf.source twin_nmos w=160u l=0.13u ng=32
xtwin_m5 xtop.xbuf.source xtop.vbuf 0 0 twin_nmos w=640u l=0.13u ng=160

.save v(out)
.save @n.xtwin_m1.xm.nsg13_lv_nmos[vds] @n.xtwin_m1.xm.nsg13_lv_nmos[vdss]
.save @n.xtwin_m1c.xm.nsg13_lv_nmos[vds] @n.xtwin_m1c.xm.nsg13_lv_nmos[vdss]
.save @n.xtwin_m2.xm.nsg13_lv_nmos[vds] @n.xtwin_m2.xm.nsg13_lv_nmos[vdss]
.save @n.xtwin_m2.xm.nsg13_lv_nmos[vgs] @n.xtwin_m2.xm.nsg13_lv_nmos[vth]
.save @n.xtwin_m3.xm.nsg13_lv_nmos[vds] @n.xtwin_m3.xm.nsg13_lv_nmos[vdss]
.save @n.xtwin_msink.xm.nsg13_lv_nmos[vds] @n.xtwin_msink.xm.nsg13_lv_nmos[vdss]
.save @n.xtwin_m4.xm.nsg13_lv_nmos[vds] @n.xtwin_m4.xm.nsg13_lv_nmos[vdss]
.save @n.xtwin_m5.xm.nsg13_lv_nmos[vds] @n.xtwin_m5.xm.nsg13_lv_nmos[vdss]
