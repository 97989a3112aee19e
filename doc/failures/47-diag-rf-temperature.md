# Rf in the diag bench without its temperature coefficient

## What failed

benches/diag.sp reads Rf as the sum of the head and body resistances that ngspice reports for RF's instances. That figure leaves out the kit's temperature coefficient, so doc/diagnostics.md gives the same 1 + Rf/Rs at -40 and 125 C. At ss_hot it gives 445.6 ohm, where RF alone at 125 C with the same library lines draws 464.5 ohm from 0.1 V.

| Corner | 1 + Rf/Rs in doc/diagnostics.md | 1 + Rf/Rs from RF alone at the corner's temperature |
| --- | --- | --- |
| tt | 8.88 | 8.88 |
| ss_cold | 9.91 | 9.72 |
| ss_hot | 9.91 | 10.29 |
| ff_cold | 7.80 | 7.65 |
| ff_hot | 7.80 | 8.08 |

## Cause

ngspice reports a resistor's resistance parameter before it applies tc1 and tc2. The kit's body model carries a tc1 of 0.514e-3 /K from 30 C, so the error is about +5 % of the body at 125 C and -3.6 % at -40 C.

## Fix

doc/diagnostics.md now says which figure its column holds and gives the values with the coefficient, and the README and doc/values.md quote those. The bench itself is unchanged. A lone copy of RF in the deck would not share RF's mismatch draw in the samples of `make diagnostics`, so the bench will need to scale the body by the coefficient from the corner's temperature instead, and that was not done here.
