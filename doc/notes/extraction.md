# What extraction moved

The core is drawn by layout/cdcta_core.py and extracted by Magic with capacitance only. The whole-circuit benches simulate that netlist with each device's fingers merged back into one multi-finger device (scripts/merge_fingers.py, see the note on bench run time), while the blocks around the core stay on their schematics.

## Wiring on the filter nodes
The schematic carried a wire-load estimate of 15 to 40 fF on each node. The extraction bench of the core's configuration prints what the drawn core has outside its plates, to ground and to every other net:

| Node | Plates | Estimate (fF) | Extracted (fF) | Share of the plates |
|---|---|---|---|---|
| n1 | 17 | 30 | 276.6 | 13.2 % |
| n2 | 58 | 40 | 475.8 | 6.7 % |
| n3 | 91 | 40 | 578.2 | 5.2 % |
| n4 | 88 | 30 | 557.0 | 5.1 % |
| nsum | | 30 | 119.5 | |
| CR | 32 | 15 (and 20 in replica_sw) | 170.9 | 4.3 % |
| CT | 32 | 15 (and 20 in replica_sw) | 194.3 | 4.9 % |

Command: `signoff run signoff/cdcta_core.toml`. About 2.6 fF a plate is the top plate's fringe to the vss sheet under it, 1.1 fF its stub and via, and 16 fF each column's bus, so every node gains about 4 % whatever the routing. Node 1 gains most, because its track runs the length of the channel from gm1 to the CDU on the far side of the array.

Two couplings were mended in the layout. The tracks of n1 and n2 ran side by side over 300 um and coupled by 37 fF, which vss shields between the filter nodes' tracks took out. The PMOS source lines picked up load to vss-referred nets, which let the supply in (see the note on the supply path through the source lines). What remains between nodes is where two nodes' stripes meet in the array (n3 to n4 39 fF, n2 to n4 32 fF, n1 to n2 19 fF) and CT's 13 fF to each of n1 and n2, because CT's stripes lie next to node 1's.

## Plates
The plate rule was applied to the extraction as it was to the estimates. The calibrate bench's node deck measured the terms on the extracted core at tt (design/filter.toml), and `make capacitors` gave 17, 58, 91 and 88 plates against 16, 58, 92 and 89 on the schematic. The parasitic term of each node rose from 611, 729, 471 and 379 fF to 769, 1117, 984 and 880 fF, and CR's load outside its plates from 377 to 505 fF. CR's share rose with the nodes', so the calibrated G follows the extra load and the nodes' time constants moved by less than their totals.

## Cutoff
At a held code (146) and without calibration, the core bench reads 9.21 MHz at tt on the extraction against 9.48 MHz on the schematic with its estimates, 2.8 % lower (`signoff sim` of the core bench on the schematic before the estimates were taken out, and the core's configuration). After calibration the cutoff stays near 10 MHz, because CR carries its share of the extra wiring. The calibrated cutoff reads 9.96, 9.85 and 10.24 MHz at tt, ss_cold and ff_hot on the extracted core (sign-off run of d45bb87) against 9.88, 9.78 and 10.13 MHz on the schematic (sign-off run of 885cefa).

## Rows that moved
tau_node1 at ff_hot (8.23 % against 4.7 %), tau_node3 and tau_node4 at ff_hot (-1.02 % and -0.90 % against 0.9 %) and shape_20mhz at ss_cold (-1.04 dB against -1) miss on the extracted core (sign-off run of d45bb87). tau_node1 and tau_node3 were met on the schematic, and tau_node4 missed there at ss_cold instead. At ff_hot the CDU's n path reads a gain of 0.881 in the circuit against 0.916 at tt, and node 1's G R falls to 215, so node 1 is charged about 4 % more slowly there than the plate rule's tt terms assume. Why the extraction moves the n path at ff_hot alone is not found yet. The rows are listed.
