# az_switches

The auto-zero switches of the preamp: two transmission gates, MS1 with MS1P from G1 to Y1 and MS2 with MS2P from G2 to Y2, and the inverter MAZN, MAZP that makes AZB from AZ. All are 0.42/0.15 um. The slice's netlist holds them at its top level, so this cell exists for the layout. `kotta-sizer cell` draws it from sizes/comparator_slice.toml and writes its schematic (az_switches.spice) from the same sizes (doc/layout.rst).

| port | use |
|---|---|
| G1, G2 | preamp gates, the CDS capacitors' top plates |
| Y1, Y2 | preamp outputs, the auto-zero level |
| AZ | auto-zero, active high |
| VDD, VSS | supply |
