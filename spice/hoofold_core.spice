* hoofold core

* The front runs from the pins to the ring taps. hoofold_core adds the 33 comparators,
* and hoofold_chain, the short netlist of the trim search, keeps only the four m = 0
* comparators and loads every other tap with a comparator's input stage.

.subckt hoofold_front INP INN REFT REFB IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21
+ TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 CAL_EN CAL_SEL0 CAL_SEL1
+ CAL_SEL2 TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19
+ TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31 TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8
+ TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28
+ TN29 TN30 TN31 ACP ACN STB VDDA VDDD VSS

* references and bias
xladder REFT REFB TA0 TA1 TA2 TA3 TA4 TA5 TA6 TA7 TA8 TA9 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TC
+ VSS ref_ladder
xbias IBIAS VBN VBD VDDA VSS bias

* clock and track-and-hold
xclock CLK TRK TRKB STB VDDD VSS clock_gen
xhold INP INN TA1 TA2 TA3 TA4 TA5 TA6 TA7 TA8 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 CAL_EN CAL_SEL0
+ CAL_SEL1 CAL_SEL2 TRK TRKB HP HN VDDA VDDD VSS track_hold

* wire loads: hold node along 11 preamps, strobe to 33 comparators
xwire_hp HP VSS cparasitic c=60f
xwire_hn HN VSS cparasitic c=60f
xwire_stb STB VSS cparasitic c=150f

* first preamps
xpre1_e0 HP HN TA0 TB0 AE0P AE0N VBN VDDA VSS preamp1_edge
xpre1_p0 HP HN TA1 TB1 AP0P AP0N VBN VDDA VSS preamp1
xpre1_p1 HP HN TA2 TB2 AP1P AP1N VBN VDDA VSS preamp1
xpre1_p2 HP HN TA3 TB3 AP2P AP2N VBN VDDA VSS preamp1
xpre1_p3 HP HN TA4 TB4 AP3P AP3N VBN VDDA VSS preamp1
xpre1_p4 HP HN TA5 TB5 AP4P AP4N VBN VDDA VSS preamp1
xpre1_p5 HP HN TA6 TB6 AP5P AP5N VBN VDDA VSS preamp1
xpre1_p6 HP HN TA7 TB7 AP6P AP6N VBN VDDA VSS preamp1
xpre1_p7 HP HN TA8 TB8 AP7P AP7N VBN VDDA VSS preamp1
xpre1_e1 HP HN TA9 TB9 AE1P AE1N VBN VDDA VSS preamp1_edge
xpre1_coarse HP HN TC TC ACP ACN VBN VDDA VSS preamp1

* trimmed second preamps, E0 and E1 at code 8
xtrim_e0 AE0P AE0N BE0P BE0N VSS VSS VSS VDDD VBN VBD VDDA VDDD VSS trim_preamp
xtrim_p0 AP0P AP0N BP0P BP0N TRIM0 TRIM1 TRIM2 TRIM3 VBN VBD VDDA VDDD VSS trim_preamp
xtrim_p1 AP1P AP1N BP1P BP1N TRIM4 TRIM5 TRIM6 TRIM7 VBN VBD VDDA VDDD VSS trim_preamp
xtrim_p2 AP2P AP2N BP2P BP2N TRIM8 TRIM9 TRIM10 TRIM11 VBN VBD VDDA VDDD VSS trim_preamp
xtrim_p3 AP3P AP3N BP3P BP3N TRIM12 TRIM13 TRIM14 TRIM15 VBN VBD VDDA VDDD VSS trim_preamp
xtrim_p4 AP4P AP4N BP4P BP4N TRIM16 TRIM17 TRIM18 TRIM19 VBN VBD VDDA VDDD VSS trim_preamp
xtrim_p5 AP5P AP5N BP5P BP5N TRIM20 TRIM21 TRIM22 TRIM23 VBN VBD VDDA VDDD VSS trim_preamp
xtrim_p6 AP6P AP6N BP6P BP6N TRIM24 TRIM25 TRIM26 TRIM27 VBN VBD VDDA VDDD VSS trim_preamp
xtrim_p7 AP7P AP7N BP7P BP7N TRIM28 TRIM29 TRIM30 TRIM31 VBN VBD VDDA VDDD VSS trim_preamp
xtrim_e1 AE1P AE1N BE1P BE1N VSS VSS VSS VDDD VBN VBD VDDA VDDD VSS trim_preamp

* route from each trimmed preamp to its folder, 20 fF a side
xwire_be0p BE0P VSS cparasitic c=20f
xwire_be0n BE0N VSS cparasitic c=20f
xwire_bp0p BP0P VSS cparasitic c=20f
xwire_bp0n BP0N VSS cparasitic c=20f
xwire_bp1p BP1P VSS cparasitic c=20f
xwire_bp1n BP1N VSS cparasitic c=20f
xwire_bp2p BP2P VSS cparasitic c=20f
xwire_bp2n BP2N VSS cparasitic c=20f
xwire_bp3p BP3P VSS cparasitic c=20f
xwire_bp3n BP3N VSS cparasitic c=20f
xwire_bp4p BP4P VSS cparasitic c=20f
xwire_bp4n BP4N VSS cparasitic c=20f
xwire_bp5p BP5P VSS cparasitic c=20f
xwire_bp5n BP5N VSS cparasitic c=20f
xwire_bp6p BP6P VSS cparasitic c=20f
xwire_bp6n BP6N VSS cparasitic c=20f
xwire_bp7p BP7P VSS cparasitic c=20f
xwire_bp7n BP7N VSS cparasitic c=20f
xwire_be1p BE1P VSS cparasitic c=20f
xwire_be1n BE1N VSS cparasitic c=20f

* folders; F3 crosses falling, rising, falling, so its outputs are swapped
xfold0 BP0P BP0N BP4P BP4N BE1P BE1N TP0 TN0 VBN VDDA VSS folder
xfold1 BP1P BP1N BP5P BP5N VSS VDDA TP8 TN8 VBN VDDA VSS folder
xfold2 BP2P BP2N BP6P BP6N VSS VDDA TP16 TN16 VBN VDDA VSS folder
xfold3 BE0P BE0N BP3P BP3N BP7P BP7N TN24 TP24 VBN VDDA VSS folder

* interpolation ring
xring TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20
+ TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31 TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9
+ TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28
+ TN29 TN30 TN31 VSS interp_ring
.ends hoofold_front


.subckt hoofold_core INP INN REFT REFB IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21
+ TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 CAL_EN CAL_SEL0 CAL_SEL1
+ CAL_SEL2 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13
+ FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27
+ FINE28 FINE29 FINE30 FINE31 COARSE VDDA VDDD VSS
xfront INP INN REFT REFB IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9
+ TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23
+ TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2 TP0 TP1
+ TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21 TP22
+ TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31 TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11
+ TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30
+ TN31 ACP ACN STB VDDA VDDD VSS hoofold_front

* comparators; each output inverter is the macro's output driver
xcomp0 TP0 TN0 STB OP0 ON0 VDDD VSS comparator
xout0 FINE0 ON0 VDDD VSS sg13g2_inv_1
xcomp1 TP1 TN1 STB OP1 ON1 VDDD VSS comparator
xout1 FINE1 ON1 VDDD VSS sg13g2_inv_1
xcomp2 TP2 TN2 STB OP2 ON2 VDDD VSS comparator
xout2 FINE2 ON2 VDDD VSS sg13g2_inv_1
xcomp3 TP3 TN3 STB OP3 ON3 VDDD VSS comparator
xout3 FINE3 ON3 VDDD VSS sg13g2_inv_1
xcomp4 TP4 TN4 STB OP4 ON4 VDDD VSS comparator
xout4 FINE4 ON4 VDDD VSS sg13g2_inv_1
xcomp5 TP5 TN5 STB OP5 ON5 VDDD VSS comparator
xout5 FINE5 ON5 VDDD VSS sg13g2_inv_1
xcomp6 TP6 TN6 STB OP6 ON6 VDDD VSS comparator
xout6 FINE6 ON6 VDDD VSS sg13g2_inv_1
xcomp7 TP7 TN7 STB OP7 ON7 VDDD VSS comparator
xout7 FINE7 ON7 VDDD VSS sg13g2_inv_1
xcomp8 TP8 TN8 STB OP8 ON8 VDDD VSS comparator
xout8 FINE8 ON8 VDDD VSS sg13g2_inv_1
xcomp9 TP9 TN9 STB OP9 ON9 VDDD VSS comparator
xout9 FINE9 ON9 VDDD VSS sg13g2_inv_1
xcomp10 TP10 TN10 STB OP10 ON10 VDDD VSS comparator
xout10 FINE10 ON10 VDDD VSS sg13g2_inv_1
xcomp11 TP11 TN11 STB OP11 ON11 VDDD VSS comparator
xout11 FINE11 ON11 VDDD VSS sg13g2_inv_1
xcomp12 TP12 TN12 STB OP12 ON12 VDDD VSS comparator
xout12 FINE12 ON12 VDDD VSS sg13g2_inv_1
xcomp13 TP13 TN13 STB OP13 ON13 VDDD VSS comparator
xout13 FINE13 ON13 VDDD VSS sg13g2_inv_1
xcomp14 TP14 TN14 STB OP14 ON14 VDDD VSS comparator
xout14 FINE14 ON14 VDDD VSS sg13g2_inv_1
xcomp15 TP15 TN15 STB OP15 ON15 VDDD VSS comparator
xout15 FINE15 ON15 VDDD VSS sg13g2_inv_1
xcomp16 TP16 TN16 STB OP16 ON16 VDDD VSS comparator
xout16 FINE16 ON16 VDDD VSS sg13g2_inv_1
xcomp17 TP17 TN17 STB OP17 ON17 VDDD VSS comparator
xout17 FINE17 ON17 VDDD VSS sg13g2_inv_1
xcomp18 TP18 TN18 STB OP18 ON18 VDDD VSS comparator
xout18 FINE18 ON18 VDDD VSS sg13g2_inv_1
xcomp19 TP19 TN19 STB OP19 ON19 VDDD VSS comparator
xout19 FINE19 ON19 VDDD VSS sg13g2_inv_1
xcomp20 TP20 TN20 STB OP20 ON20 VDDD VSS comparator
xout20 FINE20 ON20 VDDD VSS sg13g2_inv_1
xcomp21 TP21 TN21 STB OP21 ON21 VDDD VSS comparator
xout21 FINE21 ON21 VDDD VSS sg13g2_inv_1
xcomp22 TP22 TN22 STB OP22 ON22 VDDD VSS comparator
xout22 FINE22 ON22 VDDD VSS sg13g2_inv_1
xcomp23 TP23 TN23 STB OP23 ON23 VDDD VSS comparator
xout23 FINE23 ON23 VDDD VSS sg13g2_inv_1
xcomp24 TP24 TN24 STB OP24 ON24 VDDD VSS comparator
xout24 FINE24 ON24 VDDD VSS sg13g2_inv_1
xcomp25 TP25 TN25 STB OP25 ON25 VDDD VSS comparator
xout25 FINE25 ON25 VDDD VSS sg13g2_inv_1
xcomp26 TP26 TN26 STB OP26 ON26 VDDD VSS comparator
xout26 FINE26 ON26 VDDD VSS sg13g2_inv_1
xcomp27 TP27 TN27 STB OP27 ON27 VDDD VSS comparator
xout27 FINE27 ON27 VDDD VSS sg13g2_inv_1
xcomp28 TP28 TN28 STB OP28 ON28 VDDD VSS comparator
xout28 FINE28 ON28 VDDD VSS sg13g2_inv_1
xcomp29 TP29 TN29 STB OP29 ON29 VDDD VSS comparator
xout29 FINE29 ON29 VDDD VSS sg13g2_inv_1
xcomp30 TP30 TN30 STB OP30 ON30 VDDD VSS comparator
xout30 FINE30 ON30 VDDD VSS sg13g2_inv_1
xcomp31 TP31 TN31 STB OP31 ON31 VDDD VSS comparator
xout31 FINE31 ON31 VDDD VSS sg13g2_inv_1
xcomp_coarse ACP ACN STB OPC ONC VDDD VSS comparator
xout_coarse COARSE ONC VDDD VSS sg13g2_inv_1
.ends hoofold_core


.subckt hoofold_chain INP INN REFT REFB IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21
+ TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 CAL_EN CAL_SEL0 CAL_SEL1
+ CAL_SEL2 FINE0 FINE8 FINE16 FINE24 VDDA VDDD VSS
xfront INP INN REFT REFB IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9
+ TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23
+ TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2 TP0 TP1
+ TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21 TP22
+ TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31 TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11
+ TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30
+ TN31 ACP ACN STB VDDA VDDD VSS hoofold_front

* comparators at m = 0
xcomp0 TP0 TN0 STB OP0 ON0 VDDD VSS comparator
xout0 FINE0 ON0 VDDD VSS sg13g2_inv_1
xcomp8 TP8 TN8 STB OP8 ON8 VDDD VSS comparator
xout8 FINE8 ON8 VDDD VSS sg13g2_inv_1
xcomp16 TP16 TN16 STB OP16 ON16 VDDD VSS comparator
xout16 FINE16 ON16 VDDD VSS sg13g2_inv_1
xcomp24 TP24 TN24 STB OP24 ON24 VDDD VSS comparator
xout24 FINE24 ON24 VDDD VSS sg13g2_inv_1

* input stages on the other taps and the coarse preamp
xload1 TP1 TN1 VDDD VSS comparator_load
xload2 TP2 TN2 VDDD VSS comparator_load
xload3 TP3 TN3 VDDD VSS comparator_load
xload4 TP4 TN4 VDDD VSS comparator_load
xload5 TP5 TN5 VDDD VSS comparator_load
xload6 TP6 TN6 VDDD VSS comparator_load
xload7 TP7 TN7 VDDD VSS comparator_load
xload9 TP9 TN9 VDDD VSS comparator_load
xload10 TP10 TN10 VDDD VSS comparator_load
xload11 TP11 TN11 VDDD VSS comparator_load
xload12 TP12 TN12 VDDD VSS comparator_load
xload13 TP13 TN13 VDDD VSS comparator_load
xload14 TP14 TN14 VDDD VSS comparator_load
xload15 TP15 TN15 VDDD VSS comparator_load
xload17 TP17 TN17 VDDD VSS comparator_load
xload18 TP18 TN18 VDDD VSS comparator_load
xload19 TP19 TN19 VDDD VSS comparator_load
xload20 TP20 TN20 VDDD VSS comparator_load
xload21 TP21 TN21 VDDD VSS comparator_load
xload22 TP22 TN22 VDDD VSS comparator_load
xload23 TP23 TN23 VDDD VSS comparator_load
xload25 TP25 TN25 VDDD VSS comparator_load
xload26 TP26 TN26 VDDD VSS comparator_load
xload27 TP27 TN27 VDDD VSS comparator_load
xload28 TP28 TN28 VDDD VSS comparator_load
xload29 TP29 TN29 VDDD VSS comparator_load
xload30 TP30 TN30 VDDD VSS comparator_load
xload31 TP31 TN31 VDDD VSS comparator_load
xload_coarse ACP ACN VDDD VSS comparator_load
.ends hoofold_chain
