* NONA channel: wiring of the leaf blocks

* The loop bench opens the preamplifier, reset and shaper loops at these pins of the channel:
* amp (csa output), feedback (Cf and buffer side), sense (reset pair gate), shaped (shaper
* output) and shaper_feedback (Rf and Cf2 side). nona joins each group.
.subckt channel in test out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd vss
+ amp feedback sense shaped shaper_feedback

* bias
Xbias ibias_csa ibias_shaper ibias_follower ireset ireplica ipowerup islow hold early boost powerup
+ pt0 pt1 pt2 pt3 vdd vss bias

* preamplifier bias and gate filters
Xcsa_bias ibias_csa vbleed vload vcascode vbuffer early powerup vdd vss csa_bias

* preamplifier core with reset and buffer
Xcsa in test amp feedback sense buf vref vbleed vload vcascode vbuffer ireset ireplica ipowerup
+ islow hold early boost powerup vdd vss csa

* shaper with trim networks
Xshaper buf shaped shaper_feedback vref ibias_shaper pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3
+ vdd vss shaper

* output follower
Xfollower shaped out ibias_follower vdd vss follower

* estimated wire loads of the wires between blocks that are not drawn yet; the csa core's own
* nets (buf among them) come with its extracted netlist
Xwire_shaped shaped vss cparasitic c=20f
Xwire_bias1 ibias_csa vss cparasitic c=30f
Xwire_bias2 ibias_shaper vss cparasitic c=30f
Xwire_bias3 ibias_follower vss cparasitic c=30f
Xwire_reset ireset vss cparasitic c=30f
Xwire_replica ireplica vss cparasitic c=30f
Xwire_powerup ipowerup vss cparasitic c=30f
Xwire_slow islow vss cparasitic c=30f
Xwire_hold hold vss cparasitic c=30f
Xwire_early early vss cparasitic c=40f
Xwire_boost boost vss cparasitic c=30f
Xwire_interval powerup vss cparasitic c=40f

.ends channel

.subckt nona in test out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd vss
Xchannel in test out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd vss
+ amp amp amp shaped shaped channel
.ends nona
