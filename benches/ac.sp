* bomgain ac: gain law, range, bandwidth and common modes of bomgain_core

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bomgain_core.sp
.include core_fixture.sp
.param vdd=1.2
* each ac analysis solves its own operating point, and plain Newton from the initial guess never converges
* here before gmin stepping does, so that first attempt is skipped (two operating points at typ in 7.7 s
* against 12.8 s, the same figures); with KLU as well, gmin stepping failed at two points at cold, and source
* stepping gave them 0.38 and 0.34 dB more gain, so the solver stays the default one
.option noopiter

* 2 x 100 Ohm differential source, common mode copied from vcm
ecm cm 0 vcm 0 1
vsigp sp cm dc 0 ac 0.5
vsign sn cm dc 0 ac 0.5 180
rsp sp inp 100
rsn sn inn 100

* gain control through 10 kOhm
vcontrol vcs 0 0.8
rvc vcs vc 10k

.control
set wr_singlescale
set wr_vecnames
* results live in the constant plot, which every analysis can reach
let vc = vector(41)
let gain_db = vector(41)
let k = 0
let vcval = 0
let supply_v = 0
let gain_min_db = 0
let gain_max_db = 0
let gain_range_db = 0
let bandwidth_mhz = 0
let g_run = 0
let g_cal = 0
let g_run_stiff = 0
let cal_gain_delta_db = 0
let droop_max_db = 0
let droop_min_db = 0
let cm1_low = 0
let cm2_low = 0
let cm3_low = 0
let cm1_high = 0
let cm2_high = 0
let cm3_high = 0
op
let const.supply_v = v(vdd)
* the law on 12.5 mV steps: on 50 mV steps the steep ends carried two points and hid about 0.4 dB of the error
while const.k < 41
  let const.vcval = 0.3 + 0.0125 * const.k
  alter vcontrol dc = $&vcval
  ac lin 1 2e6 2e6
  let const.vc[const.k] = const.vcval
  let const.gain_db[const.k] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let const.k = const.k + 1
end
let const.gain_min_db = const.gain_db[0]
let const.gain_max_db = const.gain_db[40]
let const.gain_range_db = const.gain_max_db - const.gain_min_db

* bandwidth at maximum gain
alter vcontrol dc = 0.8
ac dec 40 100k 1g
let gdb = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let response_db = gdb
wrdata response_max.dat response_db
meas ac gain_low find gdb at=200k
meas ac gain_if find gdb at=2e6
let cut = gain_low - 3
meas ac f3db when gdb = cut fall = 1
let const.bandwidth_mhz = f3db / 1e6
let const.droop_max_db = abs(gain_low - gain_if)

* gain with calibrate high against low, with the vc source at 10 kOhm and at 0 Ohm
ac lin 1 2e6 2e6
let const.g_run = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
alter rvc = 1m
ac lin 1 2e6 2e6
let const.g_run_stiff = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
alter rvc = 10k
alter vcal dc = $&supply_v
ac lin 1 2e6 2e6
let const.g_cal = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let const.cal_gain_delta_db = max(abs(const.g_cal - const.g_run), abs(const.g_cal - const.g_run_stiff))
alter vcal dc = 0

* output common modes at both ends of vc
alter vcontrol dc = 0.3
op
let const.cm1_low = (v(xdut.o1p) + v(xdut.o1n)) / 2
let const.cm2_low = (v(xdut.o2p) + v(xdut.o2n)) / 2
let const.cm3_low = (v(xdut.o3p) + v(xdut.o3n)) / 2
alter vcontrol dc = 0.8
op
let const.cm1_high = (v(xdut.o1p) + v(xdut.o1n)) / 2
let const.cm2_high = (v(xdut.o2p) + v(xdut.o2n)) / 2
let const.cm3_high = (v(xdut.o3p) + v(xdut.o3n)) / 2

setplot const
let cm_shift_vga1_mv = 1000 * abs(cm1_high - cm1_low)
let cm_shift_vga2_mv = 1000 * abs(cm2_high - cm2_low)
let cm_shift_fga_mv = 1000 * abs(cm3_high - cm3_low)
let fga_drop_low_mv = 1000 * (supply_v - cm3_low)
let fga_drop_high_mv = 1000 * (supply_v - cm3_high)
print gain_min_db
print gain_max_db
print gain_range_db
print bandwidth_mhz
print droop_max_db
print g_run
print g_run_stiff
print g_cal
print cal_gain_delta_db
print cm1_low
print cm1_high
print cm2_low
print cm2_high
print cm3_low
print cm3_high
print cm_shift_vga1_mv
print cm_shift_vga2_mv
print cm_shift_fga_mv
print fga_drop_low_mv
print fga_drop_high_mv
setscale vc
wrdata law.dat gain_db

* frequency response at the low end of vc, for the datasheet plots beside the one at 0.8 V above
alter vcontrol dc = 0.3
ac dec 20 100k 1g
let response_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
wrdata response_min.dat response_db
meas ac gain_low_min find response_db at=200k
meas ac gain_if_min find response_db at=2e6
let const.droop_min_db = abs(gain_low_min - gain_if_min)
print droop_min_db
.endc
.end
