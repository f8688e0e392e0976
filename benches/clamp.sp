* bomgain clamp: gain at 2 MHz over vc from 0 to vdd, bomgain_core

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bomgain_core.sp
.include core_fixture.sp
.param vdd=1.2

* 2 x 100 Ohm differential source, common mode copied from vcm
ecm cm 0 vcm 0 1
vsigp sp cm dc 0 ac 0.5
vsign sn cm dc 0 ac 0.5 180
rsp sp inp 100
rsn sn inn 100

* gain control through 10 kOhm
vcontrol vcs 0 0
rvc vcs vc 10k

.control
* results live in the constant plot, which every analysis can reach
let steps = 0
let vcval = 0
let gain_prev = -1000
let gain_top_db = -1000
let monotonic_steps = 0
let largest_fall_db = 0
let vc_top = 0
op
let const.steps = floor(v(vdd) / 0.01 + 0.5)
destroy all
let k = 0
while const.k <= const.steps
  let const.vcval = 0.01 * const.k
  alter vcontrol dc = $&vcval
  ac lin 1 2e6 2e6
  let gain_now = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  if gain_now > const.gain_top_db
    let const.gain_top_db = gain_now
    let const.vc_top = const.vcval
  end
  * falls under 0.01 dB are solver noise on the flat clamp
  let fall = const.gain_prev - gain_now
  if fall > 0.01
    let const.monotonic_steps = const.monotonic_steps + 1
  end
  if fall > const.largest_fall_db
    let const.largest_fall_db = fall
  end
  let const.gain_prev = gain_now
  destroy all
  let const.k = const.k + 1
end

setplot const
print gain_top_db
print vc_top
print monotonic_steps
print largest_fall_db
.endc
.end
