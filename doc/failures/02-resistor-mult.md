# Bleed degeneration twice too large

The bleed's source resistor was first written as one res_high_po_5p73 with `mult=2`. The kit passes mult only into the mismatch term, so the resistance stayed at 130 ohm instead of 65 ohm, and the bleed carried less than planned.

Parallel resistors are now separate instances (RDEG1, RDEG2).
