* vga1 stage: gain of vga1 alone at its maximum-gain bias, biased as in the chain

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/vga1.sp
.param vdd=1.2
.param x=0.57

vsupply vdd 0 {vdd}

* ib, 0.6 V over a kit rppd of 60 kOhm as the host makes it
vbandgap bg 0 0.6
vsense bg bgr 0
xrref bgr 0 0 rppd w=1u l=233.2u

* control currents into the unit diodes of gain_control
fbgp vdd bgp vsense {1+x}
xdbgp bgp bgp sbgp 0 sg13_lv_nmos w=2u l=2u
xrbgp sbgp 0 0 rppd w=1u l=19.3u b=0
fbgm vdd bgm vsense {1-x}
xdbgm bgm bgm sbgm 0 sg13_lv_nmos w=2u l=2u
xrbgm sbgm 0 0 rppd w=1u l=19.3u b=0
fbpm bpm 0 vsense {1-x}
xdbpm bpm bpm vdd vdd sg13_lv_pmos w=6u l=2u
fnb vdd nb vsense 1
xdnb nb nb 0 0 sg13_lv_nmos w=2u l=2u
fpb pb 0 vsense 1
xdpb pb pb vdd vdd sg13_lv_pmos w=6u l=2u

* input common mode as bias makes it, a diode at 1 uA plus 0.24 V
ivcm vdd vd 1u
xdvcm vd vd 0 0 sg13_lv_nmos w=4.5u l=2u
evcm cm 0 vd 0 1
vshift cmh cm 0.24
vsigp sp cmh dc 0 ac 0.5
vsign sn cmh dc 0 ac 0.5 180
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn bgp bgm bpm nb pb vga1

* next stage and offset dac at mid code
iloadp outp 0 20u
iloadn outn 0 20u
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1
op
let cm_v = (v(outp) + v(outn)) / 2
print cm_v
ac lin 1 2e6 2e6
let stage_gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
print stage_gain_db
.endc
.end
