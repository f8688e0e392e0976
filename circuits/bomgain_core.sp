.subckt bomgain_core vdd vss inp inn vcm outp outn vc iref clk cal comp_en rnd b7 b6 b5 b4 b3 b2 b1 b0 dec rst_n

* references and gain control
xbias vdd vss iref vcm vcal vmid vpr nb pb bias
xgain vdd vss vc cal vcal vmid nb pb bgp bgm bpm gain_control
xgmbias vdd vss ntail gm_bias

* signal path
xvga1 vdd vss inp inn o1p o1n bgp bgm bpm nb pb vga1
xvga2 vdd vss o1p o1n o2p o2n bgp bgm bpm nb pb vga2
xfga vdd vss o2p o2n o3p o3n ntail fga
xbuffer vdd vss o3p o3n outp outn nb buffer

* calibration
xdac vdd vss o1p o1n b7 b6 b5 b4 b3 b2 b1 b0 rnd bgp vcm nb pb offset_dac
xcomparator vdd vss outp outn clk comp_en dec nb pb comparator
xpor vdd vss nb vpr rst_n por

* wiring between blocks, 100 um to 200 um runs on metal 2 and 3
cw1p o1p vss 30f
cw1n o1n vss 30f
cw2p o2p vss 30f
cw2n o2n vss 30f
cw3p o3p vss 20f
cw3n o3n vss 20f
cwoutp outp vss 40f
cwoutn outn vss 40f
* bias rails that reach every block
cwnb nb vss 60f
cwpb pb vss 60f
cwbgp bgp vss 60f
cwbgm bgm vss 60f
cwbpm bpm vss 60f
cwvcm vcm vss 40f
cwclk clk vss 20f
cwdec dec vss 10f

.ends bomgain_core
