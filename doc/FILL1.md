# FILL1

filler.


| size | area | transistors |
|---|---|---|
| 0.48 x 5.04 um | 2.42 um2 | 0 |

Layout: [`build/cells/FILL1/FILL1.png`](../build/cells/FILL1/FILL1.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| VDD | power |  |
| VSS | ground |  |

Leakage (mean over states): typ 0.0 pW, slow 0.0 pW
