# second_stage

The decision stage of the comparator slice (cells/comparator_slice). An NMOS pair on the preamp outputs Y1 and Y2 with a PMOS mirror load turns the preamp's differential output into one node Z, and an inverter drives OUT rail to rail. The stage is continuous, with no clock. The cell is drawn in xschem (second_stage.sch) and not laid out yet.

| port | use |
|---|---|
| Y1, Y2 | preamp outputs; OUT goes high when Y1 is above Y2 |
| VB | bias voltage of the tail |
| OUT | decision |
| VDD, VSS | supply |

| device | W/L (um) | use |
|---|---|---|
| MT2 (nfet_01v8, four units) | 2/2 | tail, 1.9 uA from VB |
| MQ1, MQ2 (nfet_01v8) | 2/2 | input pair |
| ML1, ML2 (pfet_01v8) | 2/2 | mirror load, diode on the MQ2 side |
| MIN (nfet_01v8), MIP (pfet_01v8) | 0.42/0.5 | output inverter |

Its offset of 3.6 mV (sigma, from data/pelgrom.json) reaches the slice's input divided by the preamp's gain of 6.6. The devices are kept small, because their gate capacitance loads the preamp's outputs and sets the slice's delay.
