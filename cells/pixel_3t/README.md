# pixel_3t

The 3T pixel that loads the comparator slice's COL in the convert bench. A photodiode (the kit's sky130_fd_pr__photodiode) holds the exposure on PD, the reset device MRST charges PD towards VDD, the source follower MSF buffers it, and the select device MSEL connects the follower to the column line. The cell is drawn in xschem (pixel_3t.sch) and its netlist is exported by `make schematic`. It is not laid out yet, and the sizing stage will size it as a second check of the tool.

| port | use |
|---|---|
| VDD, VSS | supply |
| RST | reset, active high |
| SEL | row select, active high |
| PD | photodiode node and follower gate; a port so that the convert bench can drive the follower (DR-2) |
| COL | column line |

| device | size | use |
|---|---|---|
| D1 (photodiode) | 25 um², 20 um of perimeter | 14.5 fF at 1 V of reverse bias, so about 11 uV per electron at PD |
| MRST (nfet_01v8) | W/L 0.42/0.15 um | reset |
| MSF (nfet_01v8) | 2/0.5 | follower, 19 S/A at 2 uA (data/gmid_nfet_01v8.csv), so about 26 kOhm at COL |
| MSEL (nfet_01v8) | 1/0.15 | select |

The pixel is read signal first (cells/comparator_slice/README.md). An nfet_01v8 reset leaves PD a threshold below VDD, and the follower and the select device each take another threshold with body effect, so COL reaches only about 0.55 V at reset with 2 uA of column current. `make pixel-span` prints COL at reset and at a full signal of 0.7 V below the reset level, with RST and SEL at 1.8 V:

| corner | PD at reset (V) | COL at reset (V) | COL at full signal (V) |
|---|---|---|---|
| tt | 1.373 | 0.597 | 0.050 |
| ss_hot | 1.306 | 0.551 | 0.033 |
| ff_cold | 1.332 | 0.543 | 0.017 |

The span stops 757 mV short of the 1.3 V top of the input range at ff_cold, which stands on signoff/pending as kotta:miss:pixel_span. The convert bench therefore drives PD and SEL from bench sources (benches/README.md).
