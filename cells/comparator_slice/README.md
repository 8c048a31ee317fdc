# comparator_slice

One column of the single-slope ADC: an auto-zeroed differential preamp, a latch and an output stage, with the CDS capacitors in cap_mim_m3_1 coupling COL and RAMP to the preamp gates. The slice is not drawn yet. This page holds the rules that its design and its testbenches must follow, and it becomes the slice's reference when the layout exists. Each rule below is an open item on signoff/pending until the part that carries it is built.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground, rails on the long edges |
| COL | input | pixel column line |
| RAMP | input | ramp from the column-shared generator, rising during compare |
| AZ | input | auto-zero phase, active high |
| VB | input | bias voltage shared by all columns |
| OUT | output | low while RAMP has risen less than COL since the end of auto-zero, high once it has risen more |

A latch clock, if the latch is clocked, is added to this table with its fixed period.

## Row timing with the 3T pixel

A 3T pixel holds its exposure only on the photodiode, so it must be read signal first. Each row of 11 us runs as follows:

1. The pixel drives its signal level onto COL, and AZ is asserted for 1 us. The CDS capacitors store the signal level and the preamp's offset.
2. AZ is released and the pixel is reset. COL rises to the reset level, by up to 0.7 V for a full signal.
3. RAMP rises for 10 us. OUT goes high when RAMP has risen as far as COL did.

The preamp gates therefore rise after auto-zero, by COL's swing times the divider of the CDS capacitor onto the gate (about 0.5 V at 100 fF against 44 fF of gate). The input pair and its loads must stay in saturation over that rise at every corner.

## Abutment

Slices are placed at the 12 um column pitch, and alternate slices are mirrored about their common edge, so that VDD meets VDD and VSS meets VSS. Wells and MIM plates must keep their spacing to the mirrored neighbour as well as to the slice's own edge. An array of at least three abutted slices at the stated pitch is a cell of its own, with its own schematic, and is signed off in DRC and LVS beside the single slice.

## Latch clock

The latch may be continuous or clocked. A clocked latch must have a fixed clock period, given in the port table, and OUT must hold its value between clock edges. Its worst delay is one clock period plus the preamp and latch delays, because the ramp can cross the pixel level just too late for an edge. The period must therefore stay under the 200 ns delay limit by that margin.

## Noise

The noise figures include the noise that auto-zero samples onto the CDS capacitors when AZ falls. The switch and the preamp in unity feedback leave about sqrt(kT/C) on each capacitor, which is 222 uV rms for 100 fF at 85 C, or 314 uV differential. That alone is over the 300 uV noise limit, so the capacitors must be sized with this term counted.
