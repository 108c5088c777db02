# tiehi

tie-high.

Function: `L_HI = 1`

| size | area | transistors |
|---|---|---|
| 2.40 x 5.04 um | 12.10 um2 | 3 |

Layout: [`build/cells/tiehi/tiehi.png`](../build/cells/tiehi/tiehi.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| L_HI | output |  |
| VDD | power |  |
| VSS | ground |  |

Leakage (mean over states): typ 15.0 pW, slow 3.6 pW
