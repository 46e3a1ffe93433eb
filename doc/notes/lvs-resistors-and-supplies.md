# Folded resistors in LVS, and the VDDL parameter

## Folded rppd

The long rppd resistors of the bias mirror and the detector are drawn folded by the kit's PCell, with l the length of one segment and b the number of bends. The kit's model adds 0.73 um of length a bend, which gives back the resistance of the unfolded strip. Magic's extraction reports a folded resistor as one strip whose length counts about 1.18 um a bend, so a schematic written with the unfolded length failed LVS on size.

This is what the sign-off's help says of LVS: sizes agree within 1%, and a bent resistor carries its PCell's l in the schematic. "Resistor bodies are not compared" refers to a resistor's body terminal, not to its size. The schematics therefore give each folded resistor the PCell's own l and b (for example `xr_base VB REF_B VSS rppd w=0.5u l=24.205u b=3` in the bias mirror), and LVS matches with them. The resistance that the simulations see is the kit model's, from l and b, in both views.

## VDDL in the benches

Every bench feeds its cells from `{vdd}`, and the sign-off refuses a deck that does not use it. VDDL is one of the project's own corner parameters (`vddl`, 1.14 to 1.26 V), which the sign-off cannot know to be a supply. A bench that drives VDDL or a logic pin must therefore use `{vddl}` by the project's own care. The varactor and pump switch benches have no VDDL, because no VCC or VDDL reaches those cells, and their rows say so in their reason.
