# column_source

The current source at the foot of each column line: a reference diode MREF and the column sink MCOL, both nfet_01v8 of W = 2 um and L = 4 um. A reference current into IB, shared by the columns in a real array, sets the column current. The convert bench feeds it 2 uA. The cell is drawn in xschem (column_source.sch) and its netlist is exported by `make schematic`. It is not laid out yet, and the sizing stage will size it as a second check of the tool.

| port | use |
|---|---|
| IB | reference current in, the diode's drain and the mirror's gate |
| COL | column line, the sink's drain |
| VSS | ground |

At 2 uA the devices run at 1 uA/um, where data/gmid_nfet_01v8.csv gives VGS = 0.72 V, 10.7 S/A and an intrinsic gain of 290 at L = 4 um. COL must stay a few tenths of a volt above ground to keep the sink saturated, which the 0.6 V floor of the input range allows. The column-to-column current mismatch is the pair's threshold sigma times gm/ID: data/pelgrom.json gives 1.832 mV for two devices of 2/4, so the sigma of the current ratio is about 2.0%. The sizing stage will predict it and compare it with Monte Carlo.
