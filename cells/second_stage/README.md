# second_stage

The gain stage between the preamp and the latch of the comparator slice (cells/comparator_slice). An NMOS pair on the preamp outputs Y1 and Y2 with a PMOS mirror load turns the preamp's differential output into one node Z, which drives the set gate of the one-shot latch (cells/latch). The stage is continuous, with no clock. The cell is drawn in xschem (second_stage.sch) and laid out by `kotta-sizer cell` from the slice's sizes, MQ and ML each in a cc2x2 array with a dummy ring (doc/layout.rst).

| port | use |
|---|---|
| Y1, Y2 | preamp outputs; Z falls when Y1 is above Y2 |
| VB | bias voltage of the tail |
| Z | output to the latch |
| VDD, VSS | supply |

| device | W/L (um) | use |
|---|---|---|
| MT2 (nfet_01v8, four units) | 2/2 | tail, 1.9 uA from VB |
| MQ1, MQ2 (nfet_01v8) | 2/2 | input pair |
| ML1, ML2 (pfet_01v8) | 2/4 | mirror load, diode on the MQ2 side |

Its offset of 2.96 mV (sigma, from data/pelgrom.json and the ratio gm_ML / gm_MQ of 0.455) reaches the slice's input divided by the preamp's gain of 10.4. It is not auto-zeroed, so it also sets most of the residual offset after auto-zero. MQ is kept small, because its gate capacitance loads the preamp's outputs and sets the slice's delay, and ML is longer than MQ so that its transconductance, and with it its share of the offset, is lower. The transconductances and the gain are printed by `make slice-op`.
