gm_bias start-up from a supply ramp

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/gm_bias.sp
.include ../circuits/fga.sp

.param vdd=1.2
.param tramp=1u
.csparam tramp={tramp}
.option method=gear reltol=1e-4

* supply ramp, 10 us and 100 us ramps are run by hand
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vsg vdd vddg 0
xgm vddg 0 ntail gm_bias
vin in 0 0.6
xfga vdd 0 in in fp fn ntail fga

.control
set num_threads=1
let ramp = tramp
let tstop = ramp + 20u
tran 5n $&tstop
let ib = i(vsg)
let ifin = ib[length(ib)-1]
let err = abs(ib/ifin - 1)
let tlast = ramp
let k = 0
let n = length(time)
while k < n
  if time[k] > ramp
    if err[k] > 0.1
      let tlast = time[k]
    end
  end
  let k = k + 1
end
let settle = (tlast - ramp)*1e6
let ifinua = ifin*1e6
echo "bias_current_ua = $&ifinua"
echo "settle_us = $&settle"
.endc
.end
