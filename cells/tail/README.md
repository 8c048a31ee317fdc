# tail

The preamp's tail current sink: the six units of MT (nfet_01v8, 2/2 um) of the slice's sizes, from S to VSS with their gates on VB. The slice's netlist holds MT at its top level, so this cell exists for the layout. `kotta-sizer cell` draws it from sizes/comparator_slice.toml and writes its schematic (tail.spice) from the same sizes (doc/layout.rst).

| port | use |
|---|---|
| S | the input pair's common source |
| VB | bias of the tail, shared by the columns |
| VSS | ground |
