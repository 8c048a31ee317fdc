# load_pair

The folded load of the comparator's preamp (cells/comparator_slice). Two PMOS current sources feed the drains of the input pair at X1 and X2, two PMOS cascodes carry what the input pair leaves over down to Y1 and Y2, and two diode-connected NMOS loads set the preamp's outputs there. The sizes are the slice's hand calculation (cells/comparator_slice/README.md). The cell is drawn in xschem (load_pair.sch) and laid out by `kotta-sizer cell` from the slice's sizes (doc/layout.rst).

| port | use |
|---|---|
| X1, X2 | fold nodes, the drains of the input pair |
| Y1, Y2 | preamp outputs, the auto-zero level of the gates |
| VBP | gate bias of the sources MP |
| VBC | gate bias of the cascodes MC |
| VDD, VSS | supply |

| device | W/L (um) | units per side | current at tt |
|---|---|---|---|
| MP1, MP2 (pfet_01v8) | 2/8 | 3 | 1.48 uA |
| MC1, MC2 (pfet_01v8) | 2/0.5 | 1 | 0.51 uA |
| MN1, MN2 (nfet_01v8) | 0.42/16 | 1 | 0.51 uA |

MP and MN are the two matched pairs of the cell, each drawn in a cc2x2 common-centroid pattern with a dummy ring whose end dummies are 0.5 um long. Each unit of MP is one generator call of two fingers, and Magic's extraction keeps every finger as a device of its own, as the schematic writes them (DR-16). MN is long and narrow, so its transconductance is low and the preamp's gain gm_M1 / gm_MN is 10.4 at tt. Its VGS is the auto-zero level of the gates, 0.98 V at tt, which leaves the preamp's tail 0.36 V.
