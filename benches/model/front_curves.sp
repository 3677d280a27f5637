Folder and ring curves of the front at code 8, from slow sweeps past both range ends

.include $ROOT/spice/hoofold_core.spice
.include $ROOT/spice/comparator_load.spice

* supplies and references
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vreft reft_source 0 1.075
rreft reft_source REFT 1
vrefb refb_source 0 0.625
rrefb refb_source REFB 1
ibias VDDA IBIAS 50u

* clock high for the operating point, so every bootstrap is charged in hold, then low,
* so the hold nodes track
vclk clk_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rclk clk_source CLK 50

* input: 100 ohm differential source around 0.85 V; vhalf sets half the difference
vcm cm 0 0.85
vhalf inp_source cm pwl(0 -0.24 6n -0.24 486n 0.24)
einn inn_source cm inp_source cm -1
rinp inp_source INP 50
rinn inn_source INN 50

* every trim code at 8, calibration off, through 1 kohm
vtrim0 trim0_source 0 0
rtrim0 trim0_source TRIM0 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source TRIM1 1k
vtrim2 trim2_source 0 0
rtrim2 trim2_source TRIM2 1k
vtrim3 trim3_source 0 {vdd}
rtrim3 trim3_source TRIM3 1k
vtrim4 trim4_source 0 0
rtrim4 trim4_source TRIM4 1k
vtrim5 trim5_source 0 0
rtrim5 trim5_source TRIM5 1k
vtrim6 trim6_source 0 0
rtrim6 trim6_source TRIM6 1k
vtrim7 trim7_source 0 {vdd}
rtrim7 trim7_source TRIM7 1k
vtrim8 trim8_source 0 0
rtrim8 trim8_source TRIM8 1k
vtrim9 trim9_source 0 0
rtrim9 trim9_source TRIM9 1k
vtrim10 trim10_source 0 0
rtrim10 trim10_source TRIM10 1k
vtrim11 trim11_source 0 {vdd}
rtrim11 trim11_source TRIM11 1k
vtrim12 trim12_source 0 0
rtrim12 trim12_source TRIM12 1k
vtrim13 trim13_source 0 0
rtrim13 trim13_source TRIM13 1k
vtrim14 trim14_source 0 0
rtrim14 trim14_source TRIM14 1k
vtrim15 trim15_source 0 {vdd}
rtrim15 trim15_source TRIM15 1k
vtrim16 trim16_source 0 0
rtrim16 trim16_source TRIM16 1k
vtrim17 trim17_source 0 0
rtrim17 trim17_source TRIM17 1k
vtrim18 trim18_source 0 0
rtrim18 trim18_source TRIM18 1k
vtrim19 trim19_source 0 {vdd}
rtrim19 trim19_source TRIM19 1k
vtrim20 trim20_source 0 0
rtrim20 trim20_source TRIM20 1k
vtrim21 trim21_source 0 0
rtrim21 trim21_source TRIM21 1k
vtrim22 trim22_source 0 0
rtrim22 trim22_source TRIM22 1k
vtrim23 trim23_source 0 {vdd}
rtrim23 trim23_source TRIM23 1k
vtrim24 trim24_source 0 0
rtrim24 trim24_source TRIM24 1k
vtrim25 trim25_source 0 0
rtrim25 trim25_source TRIM25 1k
vtrim26 trim26_source 0 0
rtrim26 trim26_source TRIM26 1k
vtrim27 trim27_source 0 {vdd}
rtrim27 trim27_source TRIM27 1k
vtrim28 trim28_source 0 0
rtrim28 trim28_source TRIM28 1k
vtrim29 trim29_source 0 0
rtrim29 trim29_source TRIM29 1k
vtrim30 trim30_source 0 0
rtrim30 trim30_source TRIM30 1k
vtrim31 trim31_source 0 {vdd}
rtrim31 trim31_source TRIM31 1k
rcal_en CAL_EN 0 1k
rcal_sel0 CAL_SEL0 0 1k
rcal_sel1 CAL_SEL1 0 1k
rcal_sel2 CAL_SEL2 0 1k

xfront INP INN REFT REFB IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9
+ TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25
+ TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2 TP0 TP1 TP2 TP3 TP4 TP5
+ TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21
+ TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31 TN0 TN1 TN2 TN3 TN4 TN5
+ TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21
+ TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31 ACP ACN STB VDDA VDDD 0 hoofold_front

* comparator input stages on the taps and the coarse preamp
xload0 TP0 TN0 VDDD 0 comparator_load
xload1 TP1 TN1 VDDD 0 comparator_load
xload2 TP2 TN2 VDDD 0 comparator_load
xload3 TP3 TN3 VDDD 0 comparator_load
xload4 TP4 TN4 VDDD 0 comparator_load
xload5 TP5 TN5 VDDD 0 comparator_load
xload6 TP6 TN6 VDDD 0 comparator_load
xload7 TP7 TN7 VDDD 0 comparator_load
xload8 TP8 TN8 VDDD 0 comparator_load
xload9 TP9 TN9 VDDD 0 comparator_load
xload10 TP10 TN10 VDDD 0 comparator_load
xload11 TP11 TN11 VDDD 0 comparator_load
xload12 TP12 TN12 VDDD 0 comparator_load
xload13 TP13 TN13 VDDD 0 comparator_load
xload14 TP14 TN14 VDDD 0 comparator_load
xload15 TP15 TN15 VDDD 0 comparator_load
xload16 TP16 TN16 VDDD 0 comparator_load
xload17 TP17 TN17 VDDD 0 comparator_load
xload18 TP18 TN18 VDDD 0 comparator_load
xload19 TP19 TN19 VDDD 0 comparator_load
xload20 TP20 TN20 VDDD 0 comparator_load
xload21 TP21 TN21 VDDD 0 comparator_load
xload22 TP22 TN22 VDDD 0 comparator_load
xload23 TP23 TN23 VDDD 0 comparator_load
xload24 TP24 TN24 VDDD 0 comparator_load
xload25 TP25 TN25 VDDD 0 comparator_load
xload26 TP26 TN26 VDDD 0 comparator_load
xload27 TP27 TN27 VDDD 0 comparator_load
xload28 TP28 TN28 VDDD 0 comparator_load
xload29 TP29 TN29 VDDD 0 comparator_load
xload30 TP30 TN30 VDDD 0 comparator_load
xload31 TP31 TN31 VDDD 0 comparator_load
xload_coarse ACP ACN VDDD 0 comparator_load

.options method=gear reltol=1e-4 klu rshunt=1e9
.control
set noaskquit
save v(inp_source) v(cm) v(TP0) v(TN0) v(TP1) v(TN1) v(TP2) v(TN2) v(TP3) v(TN3) v(TP4) v(TN4) v(TP5) v(TN5) v(TP6) v(TN6) v(TP7) v(TN7) v(TP8) v(TN8) v(TP9) v(TN9) v(TP10) v(TN10) v(TP11) v(TN11) v(TP12) v(TN12) v(TP13) v(TN13) v(TP14) v(TN14) v(TP15) v(TN15) v(TP16) v(TN16) v(TP17) v(TN17) v(TP18) v(TN18) v(TP19) v(TN19) v(TP20) v(TN20) v(TP21) v(TN21) v(TP22) v(TN22) v(TP23) v(TN23) v(TP24) v(TN24) v(TP25) v(TN25) v(TP26) v(TN26) v(TP27) v(TN27) v(TP28) v(TN28) v(TP29) v(TN29) v(TP30) v(TN30) v(TP31) v(TN31)

* Up from -480 mV to +480 mV, then down, at 2 mV/ns with the clock stopped in track. The
* model averages the two passes at each input, which cancels the chain's lag.
tran 5p 486n 0 4n
let vin = v(inp_source) - v(cm)
let ring0 = v(TP0) - v(TN0)
let ring1 = v(TP1) - v(TN1)
let ring2 = v(TP2) - v(TN2)
let ring3 = v(TP3) - v(TN3)
let ring4 = v(TP4) - v(TN4)
let ring5 = v(TP5) - v(TN5)
let ring6 = v(TP6) - v(TN6)
let ring7 = v(TP7) - v(TN7)
let ring8 = v(TP8) - v(TN8)
let ring9 = v(TP9) - v(TN9)
let ring10 = v(TP10) - v(TN10)
let ring11 = v(TP11) - v(TN11)
let ring12 = v(TP12) - v(TN12)
let ring13 = v(TP13) - v(TN13)
let ring14 = v(TP14) - v(TN14)
let ring15 = v(TP15) - v(TN15)
let ring16 = v(TP16) - v(TN16)
let ring17 = v(TP17) - v(TN17)
let ring18 = v(TP18) - v(TN18)
let ring19 = v(TP19) - v(TN19)
let ring20 = v(TP20) - v(TN20)
let ring21 = v(TP21) - v(TN21)
let ring22 = v(TP22) - v(TN22)
let ring23 = v(TP23) - v(TN23)
let ring24 = v(TP24) - v(TN24)
let ring25 = v(TP25) - v(TN25)
let ring26 = v(TP26) - v(TN26)
let ring27 = v(TP27) - v(TN27)
let ring28 = v(TP28) - v(TN28)
let ring29 = v(TP29) - v(TN29)
let ring30 = v(TP30) - v(TN30)
let ring31 = v(TP31) - v(TN31)
wrdata front_up.txt vin ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ring8 ring9 ring10 ring11 ring12 ring13 ring14 ring15 ring16 ring17 ring18 ring19 ring20 ring21 ring22 ring23 ring24 ring25 ring26 ring27 ring28 ring29 ring30 ring31
destroy all

alter @vhalf[pwl] = [ 0 0.24 6n 0.24 486n -0.24 ]
tran 5p 486n 0 4n
let vin = v(inp_source) - v(cm)
let ring0 = v(TP0) - v(TN0)
let ring1 = v(TP1) - v(TN1)
let ring2 = v(TP2) - v(TN2)
let ring3 = v(TP3) - v(TN3)
let ring4 = v(TP4) - v(TN4)
let ring5 = v(TP5) - v(TN5)
let ring6 = v(TP6) - v(TN6)
let ring7 = v(TP7) - v(TN7)
let ring8 = v(TP8) - v(TN8)
let ring9 = v(TP9) - v(TN9)
let ring10 = v(TP10) - v(TN10)
let ring11 = v(TP11) - v(TN11)
let ring12 = v(TP12) - v(TN12)
let ring13 = v(TP13) - v(TN13)
let ring14 = v(TP14) - v(TN14)
let ring15 = v(TP15) - v(TN15)
let ring16 = v(TP16) - v(TN16)
let ring17 = v(TP17) - v(TN17)
let ring18 = v(TP18) - v(TN18)
let ring19 = v(TP19) - v(TN19)
let ring20 = v(TP20) - v(TN20)
let ring21 = v(TP21) - v(TN21)
let ring22 = v(TP22) - v(TN22)
let ring23 = v(TP23) - v(TN23)
let ring24 = v(TP24) - v(TN24)
let ring25 = v(TP25) - v(TN25)
let ring26 = v(TP26) - v(TN26)
let ring27 = v(TP27) - v(TN27)
let ring28 = v(TP28) - v(TN28)
let ring29 = v(TP29) - v(TN29)
let ring30 = v(TP30) - v(TN30)
let ring31 = v(TP31) - v(TN31)
wrdata front_down.txt vin ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ring8 ring9 ring10 ring11 ring12 ring13 ring14 ring15 ring16 ring17 ring18 ring19 ring20 ring21 ring22 ring23 ring24 ring25 ring26 ring27 ring28 ring29 ring30 ring31
.endc
.end
