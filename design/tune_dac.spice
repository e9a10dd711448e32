* UNIT SOURCE, 8 LSB
.subckt tune_dac_unit x gp vdd
xp x gp vdd vdd sg13_lv_pmos w=5u l=10u                   ; long L for matching and output resistance, 1.24 uA
.ends tune_dac_unit

.subckt tune_dac_unit2 x gp vdd
xu0 x gp vdd tune_dac_unit
xu1 x gp vdd tune_dac_unit
.ends tune_dac_unit2

.subckt tune_dac_unit4 x gp vdd
xu0 x gp vdd tune_dac_unit2
xu1 x gp vdd tune_dac_unit2
.ends tune_dac_unit4

.subckt tune_dac_unit8 x gp vdd
xu0 x gp vdd tune_dac_unit4
xu1 x gp vdd tune_dac_unit4
.ends tune_dac_unit8

.subckt tune_dac_unit16 x gp vdd
xu0 x gp vdd tune_dac_unit8
xu1 x gp vdd tune_dac_unit8
.ends tune_dac_unit16

.subckt tune_dac_unit32 x gp vdd
xu0 x gp vdd tune_dac_unit16
xu1 x gp vdd tune_dac_unit16
.ends tune_dac_unit32

* SERIES STACKS FOR THE THREE LOW BITS
* A stack of n devices of half the unit's L, and W trimmed 5% below half,
* carries 1/n of the unit current from the same gate line. The trim makes up
* for the lower threshold of the long unit device. The small device keeps the stack's
* channel charge small, because the stack nodes charge from the bit's own
* current and a full-size stack of eight took microseconds to settle.
.subckt tune_dac_stack2 x gp top vdd
xp0 mid gp top vdd sg13_lv_pmos w=2.38u l=5u
xp1 x gp mid vdd sg13_lv_pmos w=2.38u l=5u
.ends tune_dac_stack2

.subckt tune_dac_stack4 x gp top vdd
xs0 mid gp top vdd tune_dac_stack2
xs1 x gp mid vdd tune_dac_stack2
.ends tune_dac_stack4

.subckt tune_dac_stack8 x gp top vdd
xs0 mid gp top vdd tune_dac_stack4
xs1 x gp mid vdd tune_dac_stack4
.ends tune_dac_stack8

.subckt tune_dac b0 b1 b2 b3 b4 b5 b6 b7 b8 iref_dac iout vdd vss

* REFERENCE DIODE AND X4 COPY
* The array gate line carries about 40 pF, so it is driven by a 40 uA diode
* rather than by the 10 uA reference itself. This takes the start-up of the
* output from about 4.8 us to about 1.1 us after the supply is up.
xref iref_dac iref_dac vdd vdd sg13_lv_pmos w=20u l=4u ng=4    ; iref_dac 0.47 V at ss, 1.08 V, -20 C
xcopy nmir iref_dac vdd vdd sg13_lv_pmos w=80u l=4u ng=16      ; 40 uA
xnd nmir nmir vss vss sg13_lv_nmos w=8u l=4u                   ; Vgs near the gate line's level, so both NMOS see about the same Vds
xns gp nmir vss vss sg13_lv_nmos w=11.5u l=4u                  ; full-scale trim, 57.5 uA
xbig gp gp vdd vdd sg13_lv_pmos w=218.2u l=10u ng=43            ; 43 units, width matched to a unit's current at its own Vds
xcpg gp vss cparasitic c=50f
xcpr iref_dac vss cparasitic c=10f
xcpn nmir vss cparasitic c=10f

* CODE COMPLEMENTS
xi0 n0 b0 vdd vss sg13g2_inv_1
xi1 n1 b1 vdd vss sg13g2_inv_1
xi2 n2 b2 vdd vss sg13g2_inv_1
xi3 n3 b3 vdd vss sg13g2_inv_1
xi4 n4 b4 vdd vss sg13g2_inv_1
xi5 n5 b5 vdd vss sg13g2_inv_1
xi6 n6 b6 vdd vss sg13g2_inv_1
xi7 n7 b7 vdd vss sg13g2_inv_1
xi8 n8 b8 vdd vss sg13g2_inv_1

* OFFSET, 8 UNITS ALWAYS ON
* 64 LSB keeps the bottom step under 1.5 % of gm. Its switch is held on so
* that the offset branch sees the same drop as the bits.
xoff xoff gp vdd tune_dac_unit8
xso iout vss xoff vdd sg13_lv_pmos w=2u l=0.25u ng=2
xcpoff xoff vss cparasitic c=5f

* BIT SOURCES
xu8 x8 gp vdd tune_dac_unit32
xu7 x7 gp vdd tune_dac_unit16
xu6 x6 gp vdd tune_dac_unit8
xu5 x5 gp vdd tune_dac_unit4
xu4 x4 gp vdd tune_dac_unit2
xu3 x3 gp vdd tune_dac_unit
xu2 x2 gp vdd vdd tune_dac_stack2
xu1 x1 gp vdd vdd tune_dac_stack4
xu0 x0 gp vdd vdd tune_dac_stack8

* STEERING PAIRS
* Each switch carries about 3.7 uA/um at L = 0.25 um with its gate at vss when
* on, so its source sits near 0.6 V and the on switch cascodes its source
* while iout stays below about 0.5 V. The widths are kept small because every
* femtofarad on iout draws current while the load node moves.
xso8 iout n8 x8 vdd sg13_lv_pmos w=8u l=0.25u ng=4
xsd8 vss b8 x8 vdd sg13_lv_pmos w=8u l=0.25u ng=4
xso7 iout n7 x7 vdd sg13_lv_pmos w=4u l=0.25u ng=2
xsd7 vss b7 x7 vdd sg13_lv_pmos w=4u l=0.25u ng=2
xso6 iout n6 x6 vdd sg13_lv_pmos w=2u l=0.25u ng=2
xsd6 vss b6 x6 vdd sg13_lv_pmos w=2u l=0.25u ng=2
xso5 iout n5 x5 vdd sg13_lv_pmos w=1u l=0.25u ng=2
xsd5 vss b5 x5 vdd sg13_lv_pmos w=1u l=0.25u ng=2
xso4 iout n4 x4 vdd sg13_lv_pmos w=0.5u l=0.25u ng=2
xsd4 vss b4 x4 vdd sg13_lv_pmos w=0.5u l=0.25u ng=2
xso3 iout n3 x3 vdd sg13_lv_pmos w=0.25u l=0.25u
xsd3 vss b3 x3 vdd sg13_lv_pmos w=0.25u l=0.25u
xso2 iout n2 x2 vdd sg13_lv_pmos w=0.15u l=0.25u          ; minimum width from here down
xsd2 vss b2 x2 vdd sg13_lv_pmos w=0.15u l=0.25u
xso1 iout n1 x1 vdd sg13_lv_pmos w=0.15u l=0.25u
xsd1 vss b1 x1 vdd sg13_lv_pmos w=0.15u l=0.25u
xso0 iout n0 x0 vdd sg13_lv_pmos w=0.15u l=0.25u
xsd0 vss b0 x0 vdd sg13_lv_pmos w=0.15u l=0.25u

* WIRE LOADS
xcp8 x8 vss cparasitic c=20f                                ; runs along 32 units
xcp7 x7 vss cparasitic c=10f
xcp6 x6 vss cparasitic c=5f
xcp5 x5 vss cparasitic c=5f
xcp4 x4 vss cparasitic c=5f
xcp3 x3 vss cparasitic c=5f
xcp2 x2 vss cparasitic c=5f
xcp1 x1 vss cparasitic c=5f
xcp0 x0 vss cparasitic c=5f
xcpo iout vss cparasitic c=15f                              ; output bus across the array

.ends tune_dac
