* NONA bias generator

* PMOS mirror unit, 1 uA at about 0.3 V overdrive
.subckt bias_punit d g s b
xm d g s b sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bias_punit

* core NMOS unit, weak to moderate inversion at 1 uA per two units
.subckt bias_nunit d g s b
xm d g s b sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends bias_nunit

* divider NMOS unit
.subckt bias_dunit d g s b
xm d g s b sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias_dunit

* reset-tail PMOS unit, about 1.4 nA each
.subckt bias_runit d g s b
xm d g s b sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_runit

* switched reset-tail unit, on when enable is low
.subckt bias_rswitch gate enable vdd
xunit drain gate vdd vdd bias_runit
xswitch gate enable drain vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_rswitch

* code inverter
.subckt bias_inverter in out vdd vss
xp out in vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn out in vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_inverter

* power-up phase timer
* A share of the PTAT current charges the capacitor, which hold keeps at zero. The skewed
* inverter reads the ramp against about one NMOS threshold, so the phases keep their ratios over
* the supply, and nothing flows once the ramp has reached vdd.
.subckt bias_timer active ptat hold vdd vss size=20u length=32u
xsource ramp ptat vdd vdd sg13_hv_pmos w=1u l={length}
xcapacitor ramp vss cap_cmim w={size} l={size}
xclear ramp hold vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense running ramp vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload running ramp vdd vdd sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinverter1 running done vdd vss bias_inverter
xinverter2 done active vdd vss bias_inverter
.ends bias_timer

* two-input NAND
.subckt bias_nand a b out vdd vss
xn1 out a middle vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 middle b vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 out a vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 out b vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_nand

* one 5 uA output, two PTAT units and three CTAT units
.subckt bias_output out ptat ctat vdd
xp1 out ptat vdd vdd bias_punit
xp2 out ptat vdd vdd bias_punit
xc1 out ctat vdd vdd bias_punit
xc2 out ctat vdd vdd bias_punit
xc3 out ctat vdd vdd bias_punit
.ends bias_output

.subckt bias ibias_csa ibias_shaper ibias_follower ireset ireplica ipowerup islow hold early boost
+ powerup pt0 pt1 pt2 pt3 vdd vss

* beta multiplier core, K = 8
xtop1 diode ptat vdd vdd bias_punit
xtop2 ptat ptat vdd vdd bias_punit
xn1a diode diode vss vss bias_nunit
xn1b diode diode vss vss bias_nunit
xn2a ptat diode source vss bias_nunit
xn2b ptat diode source vss bias_nunit
xn2c ptat diode source vss bias_nunit
xn2d ptat diode source vss bias_nunit
xn2e ptat diode source vss bias_nunit
xn2f ptat diode source vss bias_nunit
xn2g ptat diode source vss bias_nunit
xn2h ptat diode source vss bias_nunit
xn2i ptat diode source vss bias_nunit
xn2j ptat diode source vss bias_nunit
xn2k ptat diode source vss bias_nunit
xn2l ptat diode source vss bias_nunit
xn2m ptat diode source vss bias_nunit
xn2n ptat diode source vss bias_nunit
xn2o ptat diode source vss bias_nunit
xn2p ptat diode source vss bias_nunit

* core resistor, about 73 kOhm for 1 uA
xr1 source r1 vss rppd w=1u l=70u
xr2 r1 r2 vss rppd w=1u l=70u
xr3 r2 r3 vss rppd w=1u l=70u
xr4 r3 vss vss rppd w=1u l=70u

* start-up
* The kick node rides up on the supply ramp through its capacitor and is
* discharged once the core diode conducts, so nothing flows in steady state.
xkick_cap kick vdd cap_cmim w=10u l=10u
xkick ptat kick diode vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick_clear kick diode vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Vgs over R branch
* Each output takes two PTAT units and three of this CTAT current, which
* cancels the core's temperature slope to within 1% from -40 to 85 C.
xctat_feed sense ptat vdd vdd bias_punit
xctat_sense sense vgs vss vss bias_nunit
xctat_follow ctat sense vgs vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xctat_top1 ctat ctat vdd vdd bias_punit
xctat_top2 ctat ctat vdd vdd bias_punit
xctat_comp sense vss cap_cmim w=10u l=10u
xrc1 vgs rc1 vss rppd w=0.5u l=68.5u
xrc2 rc1 rc2 vss rppd w=0.5u l=68.5u
xrc3 rc2 rc3 vss rppd w=0.5u l=68.5u
xrc4 rc3 rc4 vss rppd w=0.5u l=68.5u
xrc5 rc4 rc5 vss rppd w=0.5u l=68.5u
xrc6 rc5 rc6 vss rppd w=0.5u l=68.5u
xrc7 rc6 rc7 vss rppd w=0.5u l=68.5u
xrc8 rc7 vss vss rppd w=0.5u l=68.5u

* reference outputs
xout_csa ibias_csa ptat ctat vdd bias_output
xout_follower ibias_follower ptat ctat vdd bias_output

* shaper reference, seven PTAT units less one CTAT unit, 5.3 uA at 27 C
* The shaper pair runs in weak inversion, so its gm is I/(n kT/q) and the
* loop gain at 1/tau follows I/T. This current rises a little faster than T,
* so the shaper gains about 0.8% from 27 to 85 C, which offsets what the csa
* and its buffer lose there.
xshaper_ptat1 ibias_shaper ptat vdd vdd bias_punit
xshaper_ptat2 ibias_shaper ptat vdd vdd bias_punit
xshaper_ptat3 ibias_shaper ptat vdd vdd bias_punit
xshaper_ptat4 ibias_shaper ptat vdd vdd bias_punit
xshaper_ptat5 ibias_shaper ptat vdd vdd bias_punit
xshaper_ptat6 ibias_shaper ptat vdd vdd bias_punit
xshaper_ptat7 ibias_shaper ptat vdd vdd bias_punit
xshaper_ctat_feed ctat_sink ctat vdd vdd bias_punit
xshaper_ctat_diode ctat_sink ctat_sink vss vss bias_dunit
xshaper_ctat_sink ibias_shaper ctat_sink vss vss bias_dunit

* reset tail, first step 1/2
xdiv_top1 div_mid ptat vdd vdd bias_punit
xdiv_top2 div_in ptat div_mid vdd bias_punit

* second step 2/15, about 67 nA
xdiv_n1 div_in div_in vss vss bias_dunit
xdiv_n2 div_in div_in vss vss bias_dunit
xdiv_n3 div_in div_in vss vss bias_dunit
xdiv_n4 div_in div_in vss vss bias_dunit
xdiv_n5 div_in div_in vss vss bias_dunit
xdiv_n6 div_in div_in vss vss bias_dunit
xdiv_n7 div_in div_in vss vss bias_dunit
xdiv_n8 div_in div_in vss vss bias_dunit
xdiv_n9 div_in div_in vss vss bias_dunit
xdiv_n10 div_in div_in vss vss bias_dunit
xdiv_n11 div_in div_in vss vss bias_dunit
xdiv_n12 div_in div_in vss vss bias_dunit
xdiv_n13 div_in div_in vss vss bias_dunit
xdiv_n14 div_in div_in vss vss bias_dunit
xdiv_n15 div_in div_in vss vss bias_dunit
xdiv_out1 tail div_in vss vss bias_dunit
xdiv_out2 tail div_in vss vss bias_dunit

* code inverters
xinv0 pt0 pt0_low vdd vss bias_inverter
xinv1 pt1 pt1_low vdd vss bias_inverter
xinv2 pt2 pt2_low vdd vss bias_inverter
xinv3 pt3 pt3_low vdd vss bias_inverter

* tail diode, 35 fixed units plus 2 per pt step
xfixed01 tail tail vdd vdd bias_runit
xfixed02 tail tail vdd vdd bias_runit
xfixed03 tail tail vdd vdd bias_runit
xfixed04 tail tail vdd vdd bias_runit
xfixed05 tail tail vdd vdd bias_runit
xfixed06 tail tail vdd vdd bias_runit
xfixed07 tail tail vdd vdd bias_runit
xfixed08 tail tail vdd vdd bias_runit
xfixed09 tail tail vdd vdd bias_runit
xfixed10 tail tail vdd vdd bias_runit
xfixed11 tail tail vdd vdd bias_runit
xfixed12 tail tail vdd vdd bias_runit
xfixed13 tail tail vdd vdd bias_runit
xfixed14 tail tail vdd vdd bias_runit
xfixed15 tail tail vdd vdd bias_runit
xfixed16 tail tail vdd vdd bias_runit
xfixed17 tail tail vdd vdd bias_runit
xfixed18 tail tail vdd vdd bias_runit
xfixed19 tail tail vdd vdd bias_runit
xfixed20 tail tail vdd vdd bias_runit
xfixed21 tail tail vdd vdd bias_runit
xfixed22 tail tail vdd vdd bias_runit
xfixed23 tail tail vdd vdd bias_runit
xfixed24 tail tail vdd vdd bias_runit
xfixed25 tail tail vdd vdd bias_runit
xfixed26 tail tail vdd vdd bias_runit
xfixed27 tail tail vdd vdd bias_runit
xfixed28 tail tail vdd vdd bias_runit
xfixed29 tail tail vdd vdd bias_runit
xfixed30 tail tail vdd vdd bias_runit
xfixed31 tail tail vdd vdd bias_runit
xfixed32 tail tail vdd vdd bias_runit
xfixed33 tail tail vdd vdd bias_runit
xfixed34 tail tail vdd vdd bias_runit
xfixed35 tail tail vdd vdd bias_runit

xbit0a tail pt0_low vdd bias_rswitch
xbit0b tail pt0_low vdd bias_rswitch

xbit1a tail pt1_low vdd bias_rswitch
xbit1b tail pt1_low vdd bias_rswitch
xbit1c tail pt1_low vdd bias_rswitch
xbit1d tail pt1_low vdd bias_rswitch

xbit2a tail pt2_low vdd bias_rswitch
xbit2b tail pt2_low vdd bias_rswitch
xbit2c tail pt2_low vdd bias_rswitch
xbit2d tail pt2_low vdd bias_rswitch
xbit2e tail pt2_low vdd bias_rswitch
xbit2f tail pt2_low vdd bias_rswitch
xbit2g tail pt2_low vdd bias_rswitch
xbit2h tail pt2_low vdd bias_rswitch

xbit3a tail pt3_low vdd bias_rswitch
xbit3b tail pt3_low vdd bias_rswitch
xbit3c tail pt3_low vdd bias_rswitch
xbit3d tail pt3_low vdd bias_rswitch
xbit3e tail pt3_low vdd bias_rswitch
xbit3f tail pt3_low vdd bias_rswitch
xbit3g tail pt3_low vdd bias_rswitch
xbit3h tail pt3_low vdd bias_rswitch
xbit3i tail pt3_low vdd bias_rswitch
xbit3j tail pt3_low vdd bias_rswitch
xbit3k tail pt3_low vdd bias_rswitch
xbit3l tail pt3_low vdd bias_rswitch
xbit3m tail pt3_low vdd bias_rswitch
xbit3n tail pt3_low vdd bias_rswitch
xbit3o tail pt3_low vdd bias_rswitch
xbit3p tail pt3_low vdd bias_rswitch

* reset tail output, two and a half units
* Ten times the tail's current, so the csa's tail diode recovers quickly; the csa scales it down.
xtail_out1a tail_s1 tail vdd vdd bias_runit
xtail_out1b ireset tail tail_s1 vdd bias_runit
xtail_out2a tail_s2 tail vdd vdd bias_runit
xtail_out2b ireset tail tail_s2 vdd bias_runit
xtail_out3a tail_s3 tail vdd vdd bias_runit
xtail_out3b ireset tail tail_s3 vdd bias_runit
xtail_out4a tail_s4 tail vdd vdd bias_runit
xtail_out4b ireset tail tail_s4 vdd bias_runit
xtail_out5a tail_s5 tail vdd vdd bias_runit
xtail_out5b ireset tail tail_s5 vdd bias_runit

* power-up interval
* The csa holds the phases at their start while its output is far from vref or its input
* transistor is off. Each ends on its own timer once the csa lets go: early at about a sixth of
* the interval, boost at three quarters.
xtimer_early early ptat hold vdd vss bias_timer size=6u
xearly_inverter early early_low vdd vss bias_inverter
xearly_delay early_low early_delayed vdd vss bias_inverter
xtimer_boost boost ptat hold vdd vss bias_timer size=13.3u
xtimer_powerup powerup ptat hold vdd vss bias_timer size=15.3u
xpowerup_inverter powerup powerup_low vdd vss bias_inverter
xpowerup_delay powerup_low powerup_delayed vdd vss bias_inverter

* reset tail kick early in the interval
* The csa's tail diode starts from 0 V with a few nA on about 0.2 pF, which alone would take
* over 20 us, so twenty more units charge it and let go after the early phase.
* Switched at their gates, like the replica's units below.
xkick_pass kick_gate early_low tail vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick_off kick_gate early_delayed vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick_units ireset kick_gate vdd vdd sg13_hv_pmos w=20u l=2u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* slow-loop boost window, about 100 us from the end of the interval
xtimer_window window_timer ptat powerup vdd vss bias_timer size=33.4u length=160u
xwindow_gate window_timer powerup_low window_low vdd vss bias_nand

* replica current, 84 units of the tail's, during the interval
* This is 400 times the standing current into the input. By the csa's device ratios it would be
* 39 units, but the standing source's mirror runs above its ratio, and 63 units left vcomp 8 mV
* low at -40 C on the extracted core, so we set it from the startup runs.
* The units are switched at their gates. Switched at the drain, their drains jumped 2 V at the
* hand-over, and the overlap capacitance lifted the tail's gate by 8 mV and took the reset
* current 25% down for 2 us. The gate's pull-up follows the pass switch by one inverter, since
* the two on together for a few ns lifted the tail's gate by 25 mV.
xreplica_pass replica_gate powerup_low tail vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreplica_off replica_gate powerup_delayed vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreplica_units ireplica replica_gate vdd vdd sg13_hv_pmos w=84u l=2u ng=12 as=28.56p ad=28.56p ps=168.68u pd=168.68u

* power-up current, about 200 nA from the PTAT mirror, during the interval and the window
* The pin is cleared to vss otherwise, so the csa's diode on it does not decay slowly.
xquiet_gate powerup_low window_low quiet_low vdd vss bias_nand
xquiet_inverter quiet_low quiet vdd vss bias_inverter
xpowerup_source powerup_drain ptat vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpowerup_switch ipowerup quiet powerup_drain vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpowerup_clear ipowerup quiet vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slow-loop boost, 4 units, during the window
* The csa passes it to its slow loop only while its output sits more than about 80 mV under
* vref, which at 85 C is the leakage that the replica's preset leaves to the slow loop.
xslow_units slow_drain tail vdd vdd sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xslow_switch islow window_low slow_drain vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
