# cds_cap

One CDS sampling capacitor of the comparator slice (cells/comparator_slice): a cap_mim_m3_1 of 10 um by 10 um, 206 fF in the kit's model. The slice uses two, from COL to G1 and from RAMP to G2. The top plate (c0) goes to the preamp gate, and the bottom plate in metal 3, which carries the larger parasitic capacitance to the substrate, goes to the driven input. The cell is drawn in xschem (cds_cap.sch) and laid out by `kotta-sizer cell` as the kit's generator draws the capacitor, turned so that the bottom plate's contact strip lies along the strip: 10.40 um across and 11.86 um along it (doc/layout.rst).

| port | use |
|---|---|
| TOP | top plate, to the preamp gate |
| BOT | bottom plate, to COL or RAMP |
