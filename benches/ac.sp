* bomgain ac: gain law, range, bandwidth and common modes of bomgain_core

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bomgain_core.sp
.param vdd=1.2

* supply and reference current, 0.6 V over a kit rppd of 60 kOhm
vsupply vdd 0 {vdd}
vbandgap bg 0 0.6
vsense bg bgr 0
xrref bgr 0 0 rppd w=1u l=230u
fref 0 iref vsense 1

* 2 x 100 Ohm differential source, common mode copied from vcm
ecm cm 0 vcm 0 1
vsigp sp cm dc 0 ac 0.5
vsign sn cm dc 0 ac 0.5 180
rsp sp inp 100
rsn sn inn 100

* gain control through 10 kOhm
vcontrol vcs 0 0.8
rvc vcs vc 10k

* logic held idle: code 128, no rounding, comparator off
vcal cal 0 0
vclk clk 0 0
ven comp_en 0 0
vrnd rnd 0 0
vb7 b7 0 {vdd}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

xdut vdd 0 inp inn vcm outp outn vc iref clk cal comp_en rnd b7 b6 b5 b4 b3 b2 b1 b0 dec rst_n bomgain_core
cloadp outp 0 2p
cloadn outn 0 2p
cdec dec 0 5f
crst rst_n 0 5f

.control
set wr_singlescale
set wr_vecnames
op
let supply_v = v(vdd)
let vc = vector(11)
let gain_db = vector(11)
let k = 0
while k < 11
  let vcval = 0.3 + 0.05 * k
  alter vcontrol dc = $&vcval
  ac lin 1 2e6 2e6
  let vc[k] = vcval
  let gain_db[k] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let k = k + 1
end
let gain_min_db = gain_db[0]
let gain_max_db = gain_db[10]
let gain_range_db = gain_max_db - gain_min_db
print gain_min_db gain_max_db gain_range_db

* bandwidth at maximum gain
alter vcontrol dc = 0.8
ac dec 40 100k 1g
let gdb = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_low find gdb at=200k
let cut = gain_low - 3
meas ac f3db when gdb = cut fall = 1
let bandwidth_mhz = f3db / 1e6
print bandwidth_mhz

* gain with calibrate high against low
ac lin 1 2e6 2e6
let g_run = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
alter vcal dc = $&supply_v
ac lin 1 2e6 2e6
let g_cal = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let cal_gain_delta_db = abs(g_cal - g_run)
print g_run g_cal cal_gain_delta_db
alter vcal dc = 0

* output common modes at both ends of vc
alter vcontrol dc = 0.3
op
let cm1_low = (v(xdut.o1p) + v(xdut.o1n)) / 2
let cm2_low = (v(xdut.o2p) + v(xdut.o2n)) / 2
let cm3_low = (v(xdut.o3p) + v(xdut.o3n)) / 2
alter vcontrol dc = 0.8
op
let cm1_high = (v(xdut.o1p) + v(xdut.o1n)) / 2
let cm2_high = (v(xdut.o2p) + v(xdut.o2n)) / 2
let cm3_high = (v(xdut.o3p) + v(xdut.o3n)) / 2
let cm_shift_vga1_mv = 1000 * abs(cm1_high - cm1_low)
let cm_shift_vga2_mv = 1000 * abs(cm2_high - cm2_low)
let cm_shift_fga_mv = 1000 * abs(cm3_high - cm3_low)
let fga_drop_low_mv = 1000 * (supply_v - cm3_low)
let fga_drop_high_mv = 1000 * (supply_v - cm3_high)
print cm1_low cm1_high cm2_low cm2_high
print cm_shift_vga1_mv cm_shift_vga2_mv cm_shift_fga_mv fga_drop_low_mv fga_drop_high_mv

setplot const
setscale vc
wrdata law.dat gain_db
.endc
.end
