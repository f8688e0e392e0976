* bomgain startup: power-up, offset calibration and a tone through the whole circuit

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/bomgain.sp
.option reltol=1e-3 klu  $ looser than the project options for this long run only, see the transient below
.param vdd=1.2
.param ramp=5u
.param iref_delay=0
.param tone=0.5m

* the search takes 99 cycles after the reset releases, so the tone starts 57 us after the supply and the reference are up
.param t_up={max(ramp, iref_delay + 0.55*ramp)}
.param tone_start={t_up + 57u}
.csparam t_quiet={tone_start - 0.1u}
.csparam t_tone={tone_start + 2u}
.csparam t_stop={tone_start + 4u}
.csparam t_low={tone_start + 16.1u}
.csparam t_end={tone_start + 18.1u}
.csparam t_sim={tone_start + 18.2u}

* supply ramp, and the bandgap of the host reaching 0.6 V at 55 % of the ramp (iref_delay later)
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vbandgap bg 0 pwl(0 0 {iref_delay} 0 {iref_delay + 0.55*ramp} 0.6)
vsense bg bgr 0
xrref bgr 0 0 rppd w=1u l=233.2u
fref 0 iref vsense 1
ciref iref 0 1p                        $ the host's pad and wiring on iref; without it one fast mismatch run stopped at iref with a time step too small on the power-up

* input held at zero difference until the tone starts
ecm cm 0 vcm 0 1
vsigp sp cm dc 0 sin(0 {tone/2} 2e6 {tone_start})
vsign sn cm dc 0 sin(0 {-tone/2} 2e6 {tone_start})
rsp sp inp 100
rsn sn inn 100

* step pilot: a sine on 1 pF whose truncation error holds the steps short where the 50 ns limit of the rest of
* the run would not do (see the transient below): 32 MHz over the power-up, to 2 us after the supply and the
* reference are up, and 16 MHz, steps near 5 ns, from the tone's start to the end of its window
bpilot pilot 0 v = u(t_up + 2u - time) * sin(2*pi*32e6*time) + u(time - tone_start) * u(tone_start + 4u - time) * sin(2*pi*16e6*time)
cpilot pilot 0 1p

* maximum gain through 10 kOhm, then minimum gain for the supply current there
vcontrol vcs 0 pwl(0 0.8 {tone_start + 4u} 0.8 {tone_start + 4.1u} 0.3)
rvc vcs vc 10k

* 2 MHz clock, 200 ps edges, through 50 Ohm: with 1 ns and 2 ns edges a mismatch run stopped 30 % into a
* clock edge, on the step that carried the clock input through its inverter's threshold, with a NaN at iref;
* the short edge keeps the steps across the threshold at tens of ps (design notes)
vclock clks 0 pulse(0 {vdd} {ramp} 200p 200p 250n 500n)
rclk clks clk 50

xdut vdd 0 inp inn vcm outp outn vc iref clk ready bomgain
cloadp outp 0 2p
cloadn outn 0 2p
cready ready 0 10f

.control
save v(outp) v(outn) v(inp) v(inn) v(ready) v(xdut.rst_n) i(vsupply)
* reltol 1e-3 and the KLU solver took a run from about 13 to about 7 CPU minutes, with the offset after
* calibration within 0.002 mV and the tone gain within 0.0002 dB at typ
* ngspice lowers trtol from 7 to 1 for the whole circuit when the logic's A devices are present, and xtrtol
* keeps it at 7; the step limit is 50 ns but for the pilot's windows: a 25 ns limit let the gear integration
* take 0.03 dB off the 2 MHz tone, and on the power-up two cold samples stopped at iref with a time step too
* small with 50 ns there, and the fast run with the 16 MHz pilot there; at typ the tone gain was 41.3583 dB
* with a 5 ns limit throughout and trtol at 1, and 41.3580 dB with trtol at 7, 50 ns and the pilot over the
* tone, in 400 s of CPU time against 850 s
set xtrtol=7
tran 5n $&t_sim 0 50n

* a run that stopped early prints no figure, so the check that reads them fails; the transient goes 0.1 us past
* the last window, since with steps of up to 50 ns its last point can fall a rounding short of its stop time
let t_last = time[length(time) - 1]
if t_last < t_end
  echo "startup: the transient stopped at $&t_last s, before $&t_end s"
  quit 1
end
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
meas tran t_reset when v(xdut.rst_n) = 0.5 rise = last
meas tran t_ready when v(ready) = 0.5 rise = 1
let calibration_cycles = floor((t_ready - t_reset) / 500n + 0.5)

* offset with the input held, after ready
let t_from = t_ready + 1u
meas tran offset_avg avg vout from = $&t_from to = $&t_quiet
let offset_after_mv = 1000 * abs(offset_avg)

* supply current after ready, reference excluded
meas tran supply_avg avg i(vsupply) from = $&t_from to = $&t_quiet
let supply_ma = -1000 * supply_avg

* the same with vc at 0.3 V, from 12 us after the step; vc reaches the gain controller through a 4 MOhm divider
* onto a large gate; at typ, before the DAC's replica went to half a vga1 finger, the current read 1.7878,
* 1.7902 and 1.7903 mA at 8, 12 and 16 us after the step
meas tran supply_low_avg avg i(vsupply) from = $&t_low to = $&t_end
let supply_min_gain_ma = -1000 * supply_low_avg

* tone gain over four whole periods, from the 2 MHz Fourier terms so that a drift does not count
let phase = 2 * pi * 2e6 * time
let out_sin = vout * sin(phase)
let out_cos = vout * cos(phase)
let in_sin = vin * sin(phase)
let in_cos = vin * cos(phase)
meas tran out_s integ out_sin from = $&t_tone to = $&t_stop
meas tran out_c integ out_cos from = $&t_tone to = $&t_stop
meas tran in_s integ in_sin from = $&t_tone to = $&t_stop
meas tran in_c integ in_cos from = $&t_tone to = $&t_stop
let signal_gain_db = 10 * log10((out_s^2 + out_c^2) / (in_s^2 + in_c^2))

print t_reset t_ready calibration_cycles offset_after_mv supply_ma supply_min_gain_ma signal_gain_db

* waveforms every 50 ns for the datasheet plots
let ready_v = v(ready)
let reset_v = v(xdut.rst_n)
let supply_a = i(vsupply)
set wr_singlescale
set wr_vecnames
setplot new
compose time start = 0 stop = $&t_stop step = 50n
setscale time
let vout = interpolate(tran1.vout)
let ready_v = interpolate(tran1.ready_v)
let reset_v = interpolate(tran1.reset_v)
let supply_a = interpolate(tran1.supply_a)
wrdata startup.dat vout ready_v reset_v supply_a
.endc
.end
