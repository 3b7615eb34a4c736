# Layout of the csa core, problems met

Each entry gives what failed, why, what we changed, and the run that showed it. The layout is
`layout/csa.py`; `make layout` draws it and extracts it.

## Minimum areas of lone via pads (DRC)

The first `signoff run signoff/csa.toml --only drc`, on rows A to C, gave 9 of M2.d and 2 of
M3.d (area at least 0.144 um²). A gate track that only one gate reaches was a 0.3 x 0.3 um piece
of Metal2, as were the Metal2 and Metal3 pads of a via stack that ends on nothing else (the top
of the in spine, the end of a vertical). Tracks are now at least 0.6 um long and a lone stack
has 0.4 um pads. The run after row D found the same on the resistor and capacitor stacks (M2.d,
M4.d), with the same fix.

## A notch in the gate bus (DRC)

The same first run gave one M1.b (space or notch 0.18 um) at (121.125, -22.55): the Metal1 that
takes the input transistor's gate bus to the in spine started at the last finger's edge, 0.07 um
past the end of the bus. It now starts at the last contact.

## Wide Metal5 (DRC)

With row D, M5.f (0.6 um between Metal5 lines where one is wider than 5 um over 10 um) fired
twice: the Metal5 island that takes the hold capacitors' top plates down was 0.5 um from their
bottom plates. It is now 0.7 um away.

## Capacitor plates not on vss (LVS)

The first `signoff extract signoff/csa.toml csa` reported "port vss lacks 2 cap_cmim bottom
plate" and one cap_cmim too many: the output capacitor's and the first hold capacitor's Metal5
plates ran down to the vss rail without any via, so one hold capacitor was not in parallel with
the other. A Metal2 to Metal5 stack now lines each plate's edge on the rail. The next extraction
matched.

## Via2 inside a via array (DRC)

`signoff run signoff/csa.toml --only drawn` then gave 6 of V2.b (Via2 space 0.22 um) at
(49.79, -94.17): the vss vertical's own Via2 at the rail fell inside the hold capacitor's stack
there. The vertical now ends on that stack without a via of its own.

## Simulation time of the extracted core

Magic writes every finger as a device, 203 of them in the core (140 for the input transistor).
With that netlist the pulse bench at tt ran 3 min 44 s against 30 s on the schematic
(`signoff sim signoff/nona.toml pulse --corner tt`), which the channel's sign-off could not
afford. `layout/merge.py` joins the fingers that share their four nets and length into one
device with the summed width, junction areas and finger count; the same deck then ran in 38 s
and gave the same peak, 29.11 mV, to the last digit. Both configurations name the merged file as
the core's `extracted` netlist, and signoff checks that it matches the schematic and holds
Magic's capacitance.

With the unmerged netlist of an earlier floorplan, the csa bench at fast_hot once ended its 31 pA
case with the output at 0 V (amp_offset_mv_31pa = -1200, decay_us_31pa = 0.0017), where the
200 pA and 1 nA cases were normal. We did not find the cause; every later run, with the merged
netlist at all three corners, settled near vref in all three cases.

## What is not fixed

- Between in and fb the extraction finds 2.33 fF, against our target of about
  1 fF, all of it inside the array. Drawn without the five TopMetal1 bridges that join the Cf
  units' top plates to the rest of in, the same layout gives 0.63 fF (`signoff run --only pex
  -D extracted=` on a copy), so 1.7 fF belongs to the Cf units' own top plates and their
  bridges: the PCell's TopMetal1 comes to 10 nm of the MIM edge and fringes onto the unit's own
  0.6 um Metal5 border, which MIM.c requires, and each bridge crosses that border once. The other
  0.63 fF is the neighbouring Ctest units' top plates fringing onto the Cf plates. No wiring
  outside the array comes near in: in to amp and to buf is 0, in to sense 0.10 fF (the reset
  pair itself). The cap_cmim model already has a perimeter term (CJSW, 40 aF/um), so part of
  the 2.33 fF counts the same field twice. On the csa bench the step for 2000 e- is 1.8% lower on
  the extracted core than on the schematic (5.898 against 6.007 mV at tt, 5.417 against 5.508
  at slow_cold, 6.458 against 6.585 at fast_hot, csa bench).
