* hoofold macro and the short top of the trim search

* The sequencer runs as Verilator code in d_cosim (make cosim). Its pins cross into the
* digital world at VDD/2 and come back through 1 kohm with 50 ps edges, as a bench would
* drive the core's calibration pins. The bridges and the model default to 1 ns delays, so
* every delay is set here.
.include $ROOT/build/cosim/trim_seq_cosim.spice

.subckt trim_sequencer CLK TRIM_EN FINE0 FINE8 FINE16 FINE24 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19
+ TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 DAC0 DAC1
+ DAC2 DAC3 DAC4 DAC5 DAC6 DAC7 DAC8 DAC9 DAC10 DAC11 DAC12 DAC13 DAC14 DAC15 DAC16 DAC17 DAC18
+ DAC19 DAC20 DAC21 DAC22 DAC23 DAC24 DAC25 DAC26 DAC27 DAC28 DAC29 DAC30 DAC31 CAL_EN CAL_SEL0
+ CAL_SEL1 CAL_SEL2 TRIM_SO TRIM_DONE vdd=1.2

* into the digital world
ain [CLK TRIM_EN FINE24 FINE16 FINE8 FINE0 TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25
+ TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12
+ TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0]
+ [d_clk d_trim_en d_fine24 d_fine16 d_fine8 d_fine0 d_trim31 d_trim30 d_trim29 d_trim28
+ d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18
+ d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8
+ d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer. vlnggen puts the 6-bit vectors ahead of the 32-bit ones, each MSB first.
aseq [d_clk d_trim_en d_fine24 d_fine16 d_fine8 d_fine0 d_trim31 d_trim30 d_trim29 d_trim28
+ d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18
+ d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8
+ d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [d_cal_en d_sel2 d_sel1 d_sel0 d_so d_done d_dac31 d_dac30 d_dac29 d_dac28 d_dac27 d_dac26
+ d_dac25 d_dac24 d_dac23 d_dac22 d_dac21 d_dac20 d_dac19 d_dac18 d_dac17 d_dac16 d_dac15
+ d_dac14 d_dac13 d_dac12 d_dac11 d_dac10 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3
+ d_dac2 d_dac1 d_dac0] trim_seq_cosim

* back to the pins
aout [d_cal_en d_sel2 d_sel1 d_sel0 d_so d_done d_dac31 d_dac30 d_dac29 d_dac28 d_dac27 d_dac26
+ d_dac25 d_dac24 d_dac23 d_dac22 d_dac21 d_dac20 d_dac19 d_dac18 d_dac17 d_dac16 d_dac15
+ d_dac14 d_dac13 d_dac12 d_dac11 d_dac10 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3
+ d_dac2 d_dac1 d_dac0]
+ [cal_en_drive sel2_drive sel1_drive sel0_drive so_drive done_drive dac31_drive dac30_drive
+ dac29_drive dac28_drive dac27_drive dac26_drive dac25_drive dac24_drive dac23_drive
+ dac22_drive dac21_drive dac20_drive dac19_drive dac18_drive dac17_drive dac16_drive
+ dac15_drive dac14_drive dac13_drive dac12_drive dac11_drive dac10_drive dac9_drive dac8_drive
+ dac7_drive dac6_drive dac5_drive dac4_drive dac3_drive dac2_drive dac1_drive dac0_drive] driver
.model driver dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
rcal_en cal_en_drive CAL_EN 1k
rsel0 sel0_drive CAL_SEL0 1k
rsel1 sel1_drive CAL_SEL1 1k
rsel2 sel2_drive CAL_SEL2 1k
rso so_drive TRIM_SO 1k
rdone done_drive TRIM_DONE 1k
rdac0 dac0_drive DAC0 1k
rdac1 dac1_drive DAC1 1k
rdac2 dac2_drive DAC2 1k
rdac3 dac3_drive DAC3 1k
rdac4 dac4_drive DAC4 1k
rdac5 dac5_drive DAC5 1k
rdac6 dac6_drive DAC6 1k
rdac7 dac7_drive DAC7 1k
rdac8 dac8_drive DAC8 1k
rdac9 dac9_drive DAC9 1k
rdac10 dac10_drive DAC10 1k
rdac11 dac11_drive DAC11 1k
rdac12 dac12_drive DAC12 1k
rdac13 dac13_drive DAC13 1k
rdac14 dac14_drive DAC14 1k
rdac15 dac15_drive DAC15 1k
rdac16 dac16_drive DAC16 1k
rdac17 dac17_drive DAC17 1k
rdac18 dac18_drive DAC18 1k
rdac19 dac19_drive DAC19 1k
rdac20 dac20_drive DAC20 1k
rdac21 dac21_drive DAC21 1k
rdac22 dac22_drive DAC22 1k
rdac23 dac23_drive DAC23 1k
rdac24 dac24_drive DAC24 1k
rdac25 dac25_drive DAC25 1k
rdac26 dac26_drive DAC26 1k
rdac27 dac27_drive DAC27 1k
rdac28 dac28_drive DAC28 1k
rdac29 dac29_drive DAC29 1k
rdac30 dac30_drive DAC30 1k
rdac31 dac31_drive DAC31 1k
.ends trim_sequencer


* The macro. The sequencer drives the core's trim and calibration pins.
.subckt hoofold INP INN REFT REFB IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8
+ TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22
+ TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM_EN FINE0 FINE1 FINE2 FINE3
+ FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17
+ FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30
+ FINE31 COARSE TRIM_SO TRIM_DONE VDDA VDDD VSS vdd=1.2
xcore INP INN REFT REFB IBIAS CLK DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 DAC6 DAC7 DAC8 DAC9 DAC10 DAC11
+ DAC12 DAC13 DAC14 DAC15 DAC16 DAC17 DAC18 DAC19 DAC20 DAC21 DAC22 DAC23 DAC24 DAC25 DAC26 DAC27
+ DAC28 DAC29 DAC30 DAC31 CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5
+ FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19
+ FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31 COARSE VDDA
+ VDDD VSS hoofold_core
xsequencer CLK TRIM_EN FINE0 FINE8 FINE16 FINE24 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21
+ TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 DAC0 DAC1 DAC2 DAC3 DAC4
+ DAC5 DAC6 DAC7 DAC8 DAC9 DAC10 DAC11 DAC12 DAC13 DAC14 DAC15 DAC16 DAC17 DAC18 DAC19 DAC20 DAC21
+ DAC22 DAC23 DAC24 DAC25 DAC26 DAC27 DAC28 DAC29 DAC30 DAC31 CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2
+ TRIM_SO TRIM_DONE trim_sequencer vdd={vdd}
.ends hoofold


* Short top of the trim search: hoofold_chain with the sequencer, which reads only the
* four m = 0 comparators. Its other FINE inputs are tied low in trim_seq_cosim.
.subckt hoofold_chain_top INP INN REFT REFB IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20
+ TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM_EN FINE0 FINE8
+ FINE16 FINE24 TRIM_SO TRIM_DONE VDDA VDDD VSS vdd=1.2
xchain INP INN REFT REFB IBIAS CLK DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 DAC6 DAC7 DAC8 DAC9 DAC10 DAC11
+ DAC12 DAC13 DAC14 DAC15 DAC16 DAC17 DAC18 DAC19 DAC20 DAC21 DAC22 DAC23 DAC24 DAC25 DAC26 DAC27
+ DAC28 DAC29 DAC30 DAC31 CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2 FINE0 FINE8 FINE16 FINE24 VDDA VDDD
+ VSS hoofold_chain
xsequencer CLK TRIM_EN FINE0 FINE8 FINE16 FINE24 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21
+ TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 DAC0 DAC1 DAC2 DAC3 DAC4
+ DAC5 DAC6 DAC7 DAC8 DAC9 DAC10 DAC11 DAC12 DAC13 DAC14 DAC15 DAC16 DAC17 DAC18 DAC19 DAC20 DAC21
+ DAC22 DAC23 DAC24 DAC25 DAC26 DAC27 DAC28 DAC29 DAC30 DAC31 CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2
+ TRIM_SO TRIM_DONE trim_sequencer vdd={vdd}
.ends hoofold_chain_top
