# bgr_amp layout: DRC errors of the first placement

## What failed

The first full sign-off run of the drawn amplifier failed DRC in both the KLayout deck and Magic's full rules.

| Rule | Where | Cause |
|---|---|---|
| difftap.3, li.3, licon.2 | between the two load cascodes | their guard rings were 0.11 um apart |
| ct.2, m1.1 | corners of the pair's and the bias unit's rings, and of the load ring | contacts were asked for on two adjacent ring sides, and the generator's contact rows meet at the corner |
| m1.6 | bottom gate pads of the input pair | each pad stood alone in metal1, 0.071 um² against 0.083 um² |
| subcell overlap | input chopper | the half-size dummies' shorter rings partly overlapped the switches' rings |
| met2.2 | stacked vias on the load's drain tracks | 0.3 um tracks left notches between the wider via pads |
| capm.11 | vg line beside the Miller capacitor | the line ran 1.02 um from the capacitor, against 1.34 um |
| met3.6 | via stack on the nulling resistor's nz end | the lone metal3 pad was 0.14 um² |

## Fix

The cascodes now share one ring side on the pair's axis, and every ring asks for contacts on one side or on two opposite sides only. The pair has gate contacts on top only. The dummies stand 0.3 um from the switches, with short metal1 links between the rings. Tracks and vertical wires are 0.4 um wide, the vg line moved 0.6 um away from the capacitor, and the nz stack has a 0.6 um metal3 pad.

## Run that shows it

`signoff run signoff/bgr_amp.toml --only drc` passes with zero errors in the KLayout deck and in Magic's full rules.
