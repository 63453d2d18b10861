# Source wiring resistance of the unit array

The extraction of bunstim_array is capacitance only, so the benches that run on it (array_fs and dac_high) see no wire resistance. The source wiring is therefore designed to a computed bound, and the layout script checks it every time it draws the array.

## Source path

Every unit takes the same local path to VSS:

- its source strip in metal1, one via1 to the metal2 rail of its row,
- one via2, 0.6 um further along the rail, up to the metal3 strap over its column.

That path carries 5 uA in every unit, reference or output, so it drops the same in all of them and adds no gain error. With the kit's 4.5 ohm via1 and 3.41 ohm via2 it is about 40 uV.

The straps and buses are where the paths part. There is one metal3 strap a column, 2.80 um wide (kept under 3 um, so the wide-metal spacing rule met3.3c stays off), running 118.1 um between two metal3 buses 8 um wide above and below the core. The VSS pin sits at the centre of the bottom bus.

## Bound

The script takes the full-scale currents (5 uA in each unit of the reference and of bits 0 to 2, nothing in the low-range reference, offset-regulation and pulse-modulation groups), places them where the pattern puts them, and computes the potential of every unit's via2 from two one-dimensional lines:

- a column strap fed from the bottom bus alone, so a unit at height h sees (r / W) times the sum over the column's units of I min(h, h_k),
- the bottom bus fed from the pin at its centre, so column j at distance d_j sees (r / W) times the sum over the columns on its side of I min(d_j, d_k).

The top bus is left out. It can only lower the drops, so the figure is an upper bound. The figure held to the limit is the highest output-cell source minus the lowest reference-cell source, divided by 1.4 mA for the resistance that the output cells do not share with the reference. The limit is 0.5 mV.

## Result

Sheet resistances are read from the kit's Magic technology file. These figures are printed by layout/bunstim_array.tcl when `make layout` runs it:

| Metal3 sheet | Largest bus drop | Largest strap drop | Worst output above best reference | Unshared resistance | Mean output above mean reference |
|---|---|---|---|---|---|
| 47 mohm/sq (typical) | 83.1 uV | 90.9 uV | 93.8 uV | 0.067 ohm | -3.6 uV |
| 56 mohm/sq (high-end corner) | 99.0 uV | 108.4 uV | 111.7 uV | 0.080 ohm | -4.3 uV |

The worst case is a fifth of the limit. The mean difference is small because both groups are point-symmetric about the centre, so the part of the drop that is linear in position cancels. The script stops without writing a GDS if the worst case goes over 0.5 mV.

The drain side is not part of this bound. By hand, from the drawn widths (0.28 um metal2 tracks up to 84 um long, 1 um metal3 straps about 110 um long), bit 2 drops under 3 mV along its drain wiring. That only moves the cells' Vds, and at the units' output conductance of about 7% per volt (see the note "Full scale low from the reference drain voltage") it changes full scale by about 0.02%.
