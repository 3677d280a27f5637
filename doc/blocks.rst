Block interfaces
================

Every leaf cell is an xschem schematic in ``cells/``, netlisted by ``make netlist``
into ``build/netlist/CELL.spice``. ``spice/hoofold_core.spice`` wires them together.
The subcircuit port order below is the one the core instantiates, so a schematic
must place its pins in this order. trim_preamp is also drawn, by ``layout/trim_preamp.tcl``
(``make layout``), and every converter bench simulates its extraction, which keeps the
schematic's port order. Its 20 fF routes to the folders are wire loads in the core.

All devices are ``sg13_lv_nmos``/``sg13_lv_pmos``, ``rppd``, ``rsil`` and ``cap_cmim``.
Long nets carry the kit's ``cparasitic`` as an estimated wire load. Analog cells run
from VDDA, comparators, switches' logic and the clock from VDDD. Logic levels are
VSS and VDDD.

Signal levels
-------------

One LSB is 12.5 mV. The input is 0.8 V peak-to-peak differential around 0.85 V, so
each input lies between 0.65 and 1.05 V. REFT is 1.075 V and REFB 0.625 V.
Ladder A runs from REFB (TA0) to REFT (TA9) and ladder B the other way, so tap
pair t gives TA\ *t* − TB\ *t* = −450 + 100\ *t* mV. The eight trimmed preamps P0 to P7
sit on tap pairs 1 to 8, the edge preamps E0 and E1 on tap pairs 0 and 9.

Ports
-----

=============  ==============================================================================
cell           ports, in order
=============  ==============================================================================
ref_ladder     REFT REFB TA0 … TA9 TB0 … TB9 TC VSS
track_hold     INP INN TA1 … TA8 TB1 … TB8 CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2 TRK TRKB HP HN VDDA VDDD VSS
clock_gen      CLK TRK TRKB STB VDDD VSS
bias           IBIAS VBN VBD VDDA VSS
preamp1        INP INN REFA REFB OUTP OUTN VBN VDDA VSS
preamp1_edge   INP INN REFA REFB OUTP OUTN VBN VDDA VSS (E0 and E1)
trim_preamp    INP INN OUTP OUTN D0 D1 D2 D3 VBN VBD VDDA VDDD VSS
folder         INAP INAN INBP INBN INCP INCN OUTP OUTN VBN VDDA VSS
interp_ring    TP0 … TP31 TN0 … TN31 VSS
comparator     INP INN STB OUTP OUTN VDDD VSS
=============  ==============================================================================

Signals
-------

=========  ===================================================================================
signal     meaning
=========  ===================================================================================
TC         centre of ladder A (0.85 V), both references of the coarse preamp
TRK, TRKB  track phase and its complement from clock_gen; TRK high tracks, its fall samples
STB        comparator strobe; high compares, low resets; rises at the end of hold
HP, HN     hold nodes, into the 11 preamp1 inputs
CAL_EN     high: the calibration path samples tap pair k + 1 where k = CAL_SEL (P\ *k*)
VBN        gate line of the NMOS tail mirrors, from bias
VBD        gate line of the DAC unit current sources, from bias
D3 … D0    trim code c of one trim_preamp; the DAC output difference is (2c − 15)·Iu,
           and a higher code moves the input-referred crossing up
OUTP/OUTN  preamp1, trim_preamp, folder: OUTP − OUTN rises with INP − INN (folder: with pairs A
           and C, falls with pair B)
TP\ *i*/TN\ *i*  ring taps; the ring is one loop of 64 rsil resistors TP0 … TP31 TN0 … TN31 TP0
comparator OUTP high when INP > INN at the strobe, held by the SR latch until the next strobe
=========  ===================================================================================

Chain wiring
------------

Folder f drives TP\ *8f* and TN\ *8f*. Its pairs take the trim_preamp outputs:

======  ======  ======  ======  ==========================
folder  pair A  pair B  pair C  outputs
======  ======  ======  ======  ==========================
F0      P0      P4      E1      OUTP → TP0,  OUTN → TN0
F1      P1      P5      tied    OUTP → TP8,  OUTN → TN8
F2      P2      P6      tied    OUTP → TP16, OUTN → TN16
F3      E0      P3      P7      OUTP → TN24, OUTN → TP24
======  ======  ======  ======  ==========================

The tied pair of F1 and F2 has INCP at VSS and INCN at VDDA, so its whole current
is drawn from OUTP. That pulls OUTP − OUTN down by one pair's share and gives the
offset that an even fold needs. F3 is wired with its
outputs swapped because its crossings run falling, rising, falling.

Comparator *i* compares TP\ *i* with TN\ *i* and gives FINE[*i*]. It sees crossings
*j* and *j* + 32, where *j* = (*i* + 4) mod 32, and crossing *j* lies at −400 + 12.5\ *j* mV.
