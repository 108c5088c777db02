# tielo

tie-low.

Function: `L_LO = 0`

| size | area | transistors |
|---|---|---|
| 2.40 x 5.04 um | 12.10 um2 | 3 |

Layout: [`build/cells/tielo/tielo.png`](../build/cells/tielo/tielo.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| L_LO | output |  |
| VDD | power |  |
| VSS | ground |  |

Leakage (mean over states): typ 21.5 pW, slow 4.1 pW
