# FILL2

filler.


| size | area | transistors |
|---|---|---|
| 0.96 x 5.04 um | 4.84 um2 | 0 |

Layout: [`build/cells/FILL2/FILL2.png`](../build/cells/FILL2/FILL2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| VDD | power |  |
| VSS | ground |  |

Leakage (mean over states): typ 0.0 pW, slow 0.0 pW
