# bgr_amp layout: inputs shorted to the clocks

## What failed

The first extraction of the drawn amplifier did not match the schematic. netgen reported the ports inp and inn shorted together and to phi1, phi1b, phi2 and phi2b.

## Cause

The chopper switches bring their source and drain stripes down in metal1 to horizontal metal2 tracks below the row. The layout script meant to draw every NMOS with gate contacts on top only, but it never passed `botc 0` to the generator. Each switch therefore also had a bottom gate pad in metal1, and the stripe runs crossed it, so every input and every clock met on one net.

## Fix

The placement procedure now passes `botc 0` unless a device asks for both contact rows, and it takes the 0.155 um shift that this gives the NMOS inside its ring into account. Only the PMOS tail and load row, the vbp diode and the bias unit keep both rows.

## Run that shows it

`signoff extract signoff/bgr_amp.toml` writes the extracted netlist without a mismatch, and the lvs check of `signoff run signoff/bgr_amp.toml` passes.
