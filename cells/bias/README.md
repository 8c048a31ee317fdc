# bias

The bias of the comparator preamp's folded load (cells/comparator_slice). Two nfet_01v8 sinks on VB, each one unit of the slice's tail, draw 0.5 uA through diode-connected pfet_01v8 devices and give VBP and VBC. The cell is drawn in xschem (bias.sch) and laid out by `kotta-sizer cell` from the slice's sizes, an nfet band and a pfet band with L along the strip (doc/layout.rst).

| port | use |
|---|---|
| VB | bias voltage shared by all columns |
| VBP | gate of the PMOS sources, 0.56 V at tt |
| VBC | gate of the PMOS cascodes, 0.44 V at tt |
| VDD, VSS | supply |

| device | W/L (um) | use |
|---|---|---|
| MB1, MB2 (nfet_01v8) | 2/2 | sinks of 0.5 uA |
| MPB (pfet_01v8) | 2/8 | diode for VBP, one unit of the sources MP |
| MPC (pfet_01v8) | 0.42/6 | diode for VBC, narrow and long so that the fold nodes sit near 1.47 V |
