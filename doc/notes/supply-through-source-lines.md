# Supply into the folded sources through the drawn lines

The first extraction of the core lost most of the supply rejection. At tt the ripple row read 25.0 dB against its limit of 30 (39.9 dB on the schematic), and the supply bench's transadmittance read 51.9 uS against 30 (8.4 uS). Of that, 66 uS came in through the transconductors' own supply.

## Cause
The PMOS folded sources take their gate from vbp through one RC line per transconductor (vbp1 to vbp4 and vbpr), decoupled to vdd by eight plates. At 1 MHz the line's node is set by its capacitive divider, so any load to a net other than vdd lets part of the supply ripple into the sources' Vgs. The schematic had none. The drawn lines had about 90 fF of it on each line, against 1 pF of plates to vdd: the plates' own bottom plates (Metal5 islands next to the vss sheet), the channel tracks beside vss-referred bias lines, and the lines' wiring inside their block. Moving every extracted wire capacitance of these nets onto vdd in the netlist, and changing nothing else, brought the transconductors' part back from 66 to 11 uS and the whole transadmittance to 9.5 uS, which pinned the cause.

## Fix
- The decoupling plates of vbp and of each vbpK now have their bottom plate on vdd (top plate on the line), so the bottom plate's own load goes to the rail the line is decoupled to. Both orientations are the same capacitor in the schematic, which now lists the line first.
- In the channel the vbp tracks run together, each between two vdd shield tracks.

The non-vdd load of vbp1 fell from 92 to 58 fF. At tt, on the extracted core with merged fingers, the supply bench reads 24.3 uS (transconductors 38.3 uS) and the ripple bench 32.0 dB. Commands: `signoff sim CONFIG supply ripple --corner tt` on the project's configuration without its crossing rows. The figures at the other corners are in the sign-off run.

What is left is mostly the lines' wiring inside the lines block, where vbs, vbp and vcm run side by side. A vdd shield there, or more plates on each line, would take it further, but more plates slow the lines after each code step, which the trial settling row already misses.
