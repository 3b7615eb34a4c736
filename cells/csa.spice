* NONA charge preamplifier core with continuous reset and buffer

.subckt csa in test amp fb sense buf vref vbleed vload vcp vbp_filtered ireset ireplica ipowerup
+ islow hold early boost powerup vdd vss

* input transistor, 330 uA, gm near 6.5 mS, 3 pF
XMin n1 in vdd vdd sg13_hv_pmos w=2800u l=0.4u ng=140 as=952p ad=952p ps=5600.68u pd=5600.68u

* bleed sink, 60 reference units, 300 uA
XMbleed n1 vbleed sbleed vss sg13_hv_nmos w=120u l=2u ng=12 as=40.8p ad=40.8p ps=240.68u pd=240.68u
XRbleed sbleed vss vss rppd w=4u l=51u

* pmos cascode, 30 uA
XMcasp amp vcp n1 vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* nmos cascode with booster
XMcasn amp vcg n2 vss sg13_hv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMboost vcg n2 vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMboostload vcg vbp_filtered vdd vdd sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* load sink, 6 load units, 30 uA
XMload n2 vload sload vss sg13_hv_nmos w=30u l=1u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XRload sload vss vss rppd w=2u l=38.2u

* output load for the preamplifier loop's phase margin
XCcomp amp vss cap_cmim w=25.8u l=25.8u

* feedback and test capacitors, 10 fF cap_cmim units
XCf1 in fb cap_cmim w=2.54u l=2.54u
XCf2 in fb cap_cmim w=2.54u l=2.54u
XCf3 in fb cap_cmim w=2.54u l=2.54u
XCf4 in fb cap_cmim w=2.54u l=2.54u
XCf5 in fb cap_cmim w=2.54u l=2.54u
XCt1 in test cap_cmim w=2.54u l=2.54u
XCt2 in test cap_cmim w=2.54u l=2.54u
XCt3 in test cap_cmim w=2.54u l=2.54u
XCt4 in test cap_cmim w=2.54u l=2.54u
XCt5 in test cap_cmim w=2.54u l=2.54u
XCt6 in test cap_cmim w=2.54u l=2.54u
XCt7 in test cap_cmim w=2.54u l=2.54u
XCt8 in test cap_cmim w=2.54u l=2.54u
XCt9 in test cap_cmim w=2.54u l=2.54u
XCt10 in test cap_cmim w=2.54u l=2.54u
XCt11 in test cap_cmim w=2.54u l=2.54u
XCt12 in test cap_cmim w=2.54u l=2.54u
XCt13 in test cap_cmim w=2.54u l=2.54u
XCt14 in test cap_cmim w=2.54u l=2.54u
XCt15 in test cap_cmim w=2.54u l=2.54u
XCt16 in test cap_cmim w=2.54u l=2.54u

* reset tail, 0.077 of the diode for a 10 us decay
* The diode runs at ten times the old reference and is ten times wider, so its node recovers
* from a disturbance within about 1.5 us, and the tail device scales the current back down.
* Its fingers are 1 um wide like the tail device's. In 3.2 um fingers the narrow tail device's
* higher threshold made the decay 18% longer.
XMrdiode ireset ireset vss vss sg13_hv_nmos w=13u l=4u ng=13 as=4.42p ad=4.42p ps=26.68u pd=26.68u
XMrtail rtail ireset vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset pair, weak inversion
* The vref side sinks from the input directly, the sense side returns through the mirror,
* so the pair sinks charge when the output is below vref. Their offset current lands on the
* compensation, so pair and mirror are sized for about 30 pA of it at one sigma.
XMrsink in vref rtail vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrsense rmirror sense rtail vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrdiodep rmirror rmirror vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrreturn in rmirror vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slow loop tail, a quarter of the reset tail
* The diode runs at four times the tail's current, so that sdiode, with about 35 fF of wiring,
* settles within a few us of the power-up interval's sdiode pull-down. Its fingers are as narrow
* as the standing source's, whose current it sets; in one 8 um finger it left vcomp's preset
* 11 mV off.
XMssink sdiode ireset vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsdiode sdiode sdiode vdd vdd sg13_hv_pmos w=8u l=4u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMstail stail sdiode vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* standing source into the input, 150 pA
* The compensation can only sink, so this keeps its current positive against the pair's
* offset of either sign when the leakage is only 31 pA.
XMstanding in sdiode vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slow transconductor
* Its offset is the csa output's offset from vref, so it gets the larger devices.
XMsref smirror vref stail vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMssense vcomp sense stail vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsmirror smirror smirror vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsout vcomp smirror vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* leakage compensation, held on 2 pF
XMcomp in vcomp vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XChold1 vcomp vss cap_cmim w=25.8u l=25.8u
XChold2 vcomp vss cap_cmim w=25.8u l=25.8u

* buffer, 40 uA, own n-well
XMbuf vss fb buf buf sg13_hv_pmos w=100u l=0.5u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XMbufsrc buf vbp_filtered vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* power-up phases, local complements
XMearlyinvn early_low early vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearlyinvp early_low early vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpowerupinvn powerup_low powerup vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpowerupinvp powerup_low powerup vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-up current, about 200 nA from the bias block during the interval and the window after it
* The bias block clears the pin when neither lasts, so no mirror below keeps a decaying current.
XMpowerup ipowerup ipowerup vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* PMOS bias of the state detectors, 0.18 nA and 20 nA more during the interval
* Each detector's load is a quarter of its follower's sink, in both states.
XMpbiasweak pbias ireset vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpbiasstrong pbias ipowerup vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpbias pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output far below vref
* A narrow follower of vref in strong inversion against a wide sense device puts the threshold
* about 0.2 V (0.35 V with the interval's current) under vref, nearly the same at every corner.
XMlevellow vdd vref levellow vss sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlevellowweak levellow ireset vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlevellowstrong levellow ipowerup vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlowsense far_low amp levellow vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMlowload far_low pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlowinvn near far_low vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlowinvp near far_low vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-down on in during the interval, 2 uA while the input transistor is off
* It takes the detector's charge off in after a ramp or an overload. Its 2 uA part flows only
* while n1 is low, so it stops as in reaches its operating point and the input transistor takes
* the bleed, and 0.3 uA, faded out by the PMOS pair as amp rises from about 0.2 to 1.0 V, does
* the rest. A 2 uA pull-down that stopped on amp alone left in below its point, and the csa
* output overshot to 2.4 V.
XMpullswitch pullsource powerup_low vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpullfast pullfast vbp_filtered pullsource vdd sg13_hv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMpullgate pulldiode n1 pullfast vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpulltail pulltail vbp_filtered pullsource vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpullsense pulldiode amp pulltail vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpullref vss ipowerup pulltail vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpulldiode pulldiode pulldiode vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpullclear pulldiode powerup_low vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpulldown in pulldiode vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output far above vref
* A wide follower of vref sets the level, and the narrow sense device needs about 0.15 V (0.2 V
* with the interval's current) more gate drive than the follower for the load's current.
XMlevel vdd vref level vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlevelweak level ireset vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlevelstrong level ipowerup vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhighsense high_low amp level vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhighload high_low pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output a little below vref
* A follower like the high detector's, against a wide sense device, puts the threshold about
* three nkT/q under vref. It enables the slow loop's boost, which the window after the interval
* feeds. The follower is its own, because a wide sense device on the high detector's level would
* take all of its sink once amp rises, and the high detector would go blind.
XMleveldip vdd vref leveldip vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMleveldipweak leveldip ireset vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMleveldipstrong leveldip ipowerup vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdipsense dip amp leveldip vss sg13_hv_nmos w=30u l=1u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XMdipload dip pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdipinvn dip_low dip vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdipinvp dip_low dip vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdipbufn dip_on dip_low vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdipbufp dip_on dip_low vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslowboost stail dip_low islow vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset pair's help while the slow loop is boosted, about 3 nA more tail
* A boosted slow loop on its own overshot at 85 C, because the normal pair cannot carry the
* leakage and the output ran away from vref before vcomp had arrived. With about ten times its
* normal tail the pair holds the output within some 30 mV while vcomp climbs, and the boost
* drops out each time the output comes back above the threshold. The output often settles right
* at the threshold with the detector's node half way, so the switch is in the mirror's source:
* switched at its gate, a half-on pass and clear pair took the power-up current's diode down.
XMdiptail rtail ipowerup dipsource vss sg13_hv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdipswitch dipsource dip_on vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input transistor off
* n1 sits about 0.3 V under vdd while the input transistor runs, and falls once the bleed pulls
* it without the input's current. The long sense device needs 0.55 V or more before it beats
* its 0.35 nA sink at every corner. During the interval a sense device twenty times as strong
* and a 40 nA sink keep that threshold and let the node fall within a microsecond.
XMstopsense stopped n1 vdd vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstopweak stopped ireset vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstopswitch stopsource powerup_low vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstopstrong stopped n1 stopsource vdd sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMstopsink stopped ipowerup vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstopinvn running stopped vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMstopinvp running stopped vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold while the output is far from vref either way or the input transistor is off
XMholdn1 hold near holdmid1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMholdn2 holdmid1 high_low holdmid2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMholdn3 holdmid2 running vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMholdp1 hold near vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMholdp2 hold high_low vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMholdp3 hold running vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset tail boost, about 10 nA for the output's last step to vref
* At 20 nA the mirror's node took long enough to follow the tail back down that the csa output
* dipped by 30 mV when the boost ended.
XMboostinvn boost_low boost vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMboostinvp boost_low boost vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMboostpass boostgate boost ipowerup vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMboostclear boostgate boost_low vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMboosttail rtail boostgate vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sdiode pull-down, about 5 nA early in the interval
* The ramp leaves sdiode near vdd, and its own 0.27 nA would take about 40 us to bring it down.
* Released early, the node then settles within 5 mV in about 6 us on its own.
XMsdiodepass sdiodegate early ipowerup vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsdiodeclear sdiodegate early_low vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsdiodepull sdiode sdiodegate vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vcomp preset from a replica of the compensation
* The replica carries 400 times the standing current at 400 times the compensation's W/L, in
* fingers as narrow as the compensation because the narrow device's threshold is 28 mV higher,
* so it
* sets vcomp for the standing current alone. Early in the interval a stronger current lifts
* vcomp from 0 V, and the replica's diode brings it back down within a few us.
XMreplica ireplica ireplica vss vss sg13_hv_nmos w=40u l=4u ng=80 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMreplicacharge ireplica early_low vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreplicaconnect vcomp powerup ireplica vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreplicadummy vcomp powerup_low vcomp vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends csa
