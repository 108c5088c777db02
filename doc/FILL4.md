# FILL4

filler.


| size | area | transistors |
|---|---|---|
| 1.92 x 5.04 um | 9.68 um2 | 0 |

Layout: [`build/cells/FILL4/FILL4.png`](../build/cells/FILL4/FILL4.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| VDD | power |  |
| VSS | ground |  |

Leakage (mean over states): typ 0.0 pW, slow 0.0 pW
