# TAP

well tap (every cell has its own ring; for row ends).


| size | area | transistors |
|---|---|---|
| 0.48 x 5.04 um | 2.42 um2 | 0 |

Layout: [`build/cells/TAP/TAP.png`](../build/cells/TAP/TAP.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| VDD | power |  |
| VSS | ground |  |

Leakage (mean over states): typ 0.0 pW, slow 0.0 pW
