# Bias block, recorded attempts

## Reference currents and block current

The first cut gave 4.84 uA at tt and 27 C (bench bias). We shortened the eight rppd segments of the Vgs/R branch from 72 um to 68.5 um, which raised the CTAT share by 5%. The bench now gives 5.00 uA at tt, 4.61 uA at slow_cold (-40 C) and 5.37 uA at fast_hot (85 C), inside the 20% target. The block draws 20.4 uA at tt. These targets are met.

The shaper's reference no longer follows that flat law. It takes seven PTAT units less one CTAT unit, mirrored through an NMOS pair, so that the shaper's loop gain rises with temperature and offsets the gain that the csa and its buffer lose when hot (see the shaper's note). In an operating-point run of the bias block alone it gives 4.0, 5.26 and 6.35 uA at -40, 27 and 85 C at tt, and 4.4 uA at slow_cold and 27 C.

## Reset tail current over corners

The target is 0.35 nA within 25% at pt = 8. The first cut gave 0.377 nA at tt, so we changed the divider's second step from 1/7 to 2/15 (bench bias). It now gives 0.352 nA at tt and 27 C, 0.236 nA at slow_cold and -40 C (-33%), and 0.478 nA at fast_hot and 85 C (+37%). This misses at both ends.

The cause is the PTAT law itself. Over -40 to 85 C the current moves by T, about ±20%, and rppd adds ±10% at its corners, so a pure PTAT tail cannot stay within 25%. The core runs in moderate inversion (about 50 nA per square), so mobility adds a process term and the temperature exponent is near 0.7 rather than 1. A deeper weak-inversion core would remove the process term but would still span about -29% to +33%. We kept PTAT because it holds the reset pair's gm near ln(K)/R, which the pt trim then corrects together with the shaper's time constants. One attempt is recorded, and the row stays pending.

## Reset tail settling after a supply ramp

The tail current is 0.35 nA and has to charge the receiving diode's gate node, about 45 to 60 fF with the 30 fF wire load. The bias bench's tail settles to 2% in 54 us at tt and 27 C, 127 us at slow_cold and -40 C, and 39 us at fast_hot and 85 C. In the channel (bench startup, tt at -40 C) the csa's tail diode current settles at 107 us, and at slow_cold at 140 us. The node's small-signal time constant C·nUt/I alone is about 5 us, so 2% takes about 20 us even after a perfect precharge, and a clamp that precharges in weak inversion leaks more than 1% of the tail once settled. We made no circuit change for this yet. The fix we propose is to raise the interface current a hundredfold to about 35 nA and divide it inside the csa with a stacked weak-inversion mirror, so that the long wire sees a fast node. That changes the meaning of the ireset pin and needs agreement with the csa.
