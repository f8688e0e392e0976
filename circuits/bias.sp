.subckt bias vdd vss iref vcm vcal vmid vpr nb pb

* iref input
* iref flows straight into 40k of units drawn like the 60k bandgap resistor, so the pin sits at vcal = 0.4 V with no copy in between
xri1 iref vss  vss rppd w=1u l=233.2u b=0        $ one unit beside two in series, 40k
xri2 iref ric  vss rppd w=1u l=233.2u b=0
xri3 ric  vss  vss rppd w=1u l=233.2u b=0
xrcal iref vcal vss rppd w=1u l=3.9u b=0         $ carries no current, joins the tap to its port

* pb regulator, mid and reset taps
* a loop sets the pb diode current so that its unit copy holds the replica network at the pin voltage, so vmid is 11/16 of vcal
* the reset tap rides four units above the sensed node, so it costs no branch of its own and settles with the loop
xr20 vpt r19 vss rppd w=1u l=9.43u b=0          $ twenty 2.5k units, vpr at 20 and rep at 16 of them
xrpf vpt vpr vss rppd w=1u l=155u b=0            $ 40k and 0.1 pF keep the reset comparator's switching kick off the regulator
xcpr vpr vss cap_cmim w=8u l=8u
xr19 r19 r18 vss rppd w=1u l=9.43u b=0
xr18 r18 r17 vss rppd w=1u l=9.43u b=0
xr17 r17 rep vss rppd w=1u l=9.43u b=0
xr16 rep r15 vss rppd w=1u l=9.43u b=0
xr15 r15 r14 vss rppd w=1u l=9.43u b=0
xr14 r14 r13 vss rppd w=1u l=9.43u b=0
xr13 r13 r12 vss rppd w=1u l=9.43u b=0
xr12 r12 vmid vss rppd w=1u l=9.43u b=0
xr11 vmid r10 vss rppd w=1u l=9.43u b=0
xr10 r10 r9 vss rppd w=1u l=9.43u b=0
xr9  r9  r8 vss rppd w=1u l=9.43u b=0
xr8  r8  r7 vss rppd w=1u l=9.43u b=0
xr7  r7  r6 vss rppd w=1u l=9.43u b=0
xr6  r6  r5 vss rppd w=1u l=9.43u b=0
xr5  r5  r4 vss rppd w=1u l=9.43u b=0
xr4  r4  r3 vss rppd w=1u l=9.43u b=0
xr3  r3  r2 vss rppd w=1u l=9.43u b=0
xr2  r2  r1 vss rppd w=1u l=9.43u b=0
xr1  r1  vss vss rppd w=1u l=9.43u b=0
xmp  vpt  pb   vdd vdd sg13_lv_pmos w=6u l=2u
xat  at   vdd  vss rppd w=1u l=389u b=0          $ 100k tail feed, needs no bias to start
xa1  ad   iref at  vdd sg13_lv_pmos w=16u l=4u
xa2  ao   rep  at  vdd sg13_lv_pmos w=16u l=4u
xa3  ad   ad   a3   vss sg13_lv_nmos w=8u l=8u ng=4 $ self-cascode mirror
xa5  a3   ad   vss  vss sg13_lv_nmos w=2u l=8u
xa4  ao   ad   a4   vss sg13_lv_nmos w=8u l=8u ng=4
xa6  a4   ad   vss  vss sg13_lv_nmos w=2u l=8u
xcao ao   vss  cap_cmim w=72u l=72u              $ 8 pF, dominant pole of the regulator against the pb line of the whole circuit
xmn  pb   ao   vss  vss sg13_lv_nmos w=2u l=2u
xmpb pb   pb   vdd  vdd sg13_lv_pmos w=6u l=2u   $ pmos unit diode, 10 uA
cpb pb vdd 100f                                  $ pb net runs to every block

* nb unit
xmpn nb  pb   vdd vdd sg13_lv_pmos w=6u l=2u
xmnb nb  nb   vss vss sg13_lv_nmos w=2u l=2u     $ nmos unit diode, 10 uA
cnb nb vss 100f                                  $ nb net runs to every block

* vcm replica, vgs at 1 uA per 4.5u finger plus 0.24 V
xpv  vrep pb   vdd vdd sg13_lv_pmos w=6u l=2u
xrv1 vrep rv1 vss rppd w=1u l=23u b=0            $ four 6k units, 0.24 V at 10 uA
xrv2 rv1  rv2 vss rppd w=1u l=23u b=0
xrv3 rv2  rv3 vss rppd w=1u l=23u b=0
xrv4 rv3  vd  vss rppd w=1u l=23u b=0
xdv  vd   vd  vss vss sg13_lv_nmos w=45u l=2u ng=10 $ ten 4.5u fingers at 10 uA

* vcm buffer
* two stages on quarter units, so the output resistance rests on the loop gain and not on the pair's gm
xot1 tn   nb   ot1  vss sg13_lv_nmos w=2u l=2u     $ quarter unit, four stacked units
xot2 ot1  nb   ot2  vss sg13_lv_nmos w=2u l=2u
xot3 ot2  nb   ot3  vss sg13_lv_nmos w=2u l=2u
xot4 ot3  nb   vss  vss sg13_lv_nmos w=2u l=2u
xo1  o1   vrep tn   vss sg13_lv_nmos w=45u l=2u ng=10
xo2  of   vcm  tn   vss sg13_lv_nmos w=45u l=2u ng=10
xol1 of   of   vdd  vdd sg13_lv_pmos w=6u l=2u
xol2 o1   of   vdd  vdd sg13_lv_pmos w=6u l=2u
xos  vcm  o1   vdd  vdd sg13_lv_pmos w=12u l=2u ng=2 $ twice the mirror at twice its current, so o1 rests at the diode's level
xos1 vcm  nb   os1  vss sg13_lv_nmos w=2u l=2u     $ quarter unit, sinks a 1 uA load with margin
xos2 os1  nb   os2  vss sg13_lv_nmos w=2u l=2u
xos3 os2  nb   os3  vss sg13_lv_nmos w=2u l=2u
xos4 os3  nb   vss  vss sg13_lv_nmos w=2u l=2u
xrz  o1   oz   vss  rppd w=1u l=155u b=0           $ 40k, puts the zero of the miller path in the left half plane
xcc  oz   vcm  cap_cmim w=36.5u l=36.5u            $ 2 pF miller, 70 deg or more with a 1 pF pin load
xcv  vcm  vss  cap_cmim w=13u l=13u                $ 0.25 pF, the output pole stays above the loop's crossover with a pin load up to 1 pF

.ends bias
