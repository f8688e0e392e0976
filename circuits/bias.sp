.subckt bias vdd vss iref vcm vcal vmid vpr nb pb

* iref input
* self-cascode pairs keep the copy at the diode's current although v(pb) sits above v(iref)
xmin  iref iref inm vss sg13_lv_nmos w=8u l=2u   $ upper half of self-cascode, w/l 4x lower
xminl inm  iref vss vss sg13_lv_nmos w=2u l=2u   $ unit current density at 10 uA
xmcp  pb   iref cpm vss sg13_lv_nmos w=8u l=2u   $ copy of the input pair
xmcpl cpm  iref vss vss sg13_lv_nmos w=2u l=2u   $ copy of the input pair

* unit gates
xmpb  pb pb vdd vdd sg13_lv_pmos w=6u l=2u       $ pmos unit diode, 10 uA
xmpn  nb pb vdd vdd sg13_lv_pmos w=6u l=2u       $ unit copy into the nmos diode
xmnb  nb nb vss vss sg13_lv_nmos w=2u l=2u       $ nmos unit diode, 10 uA
cnb nb vss 100f                                  $ nb net runs to every block
cpb pb vdd 100f                                  $ pb net runs to every block

* vcm string
* vcm has its own string so that a load on the output pin does not move the control taps
xmpc  vcm pb vdd vdd sg13_lv_pmos w=6u l=2u      $ unit, 10 uA
xrcm  vcm vss vss rppd w=1u l=241u               $ 62 kohm, 0.62 V at 10 uA

* control and reset taps
xmpt  vpr pb vdd vdd sg13_lv_pmos w=6u l=2u      $ unit, 10 uA
xrt3  vpr  vcal vss rppd w=1u l=91.58u           $ 23.6 kohm
xrt2  vcal vmid vss rppd w=1u l=31.82u           $ 8.3 kohm
xrt1  vmid vss  vss rppd w=1u l=70.31u           $ 18.27 kohm, vc/3 at 0.55 V after the 10 kohm source

.ends bias
