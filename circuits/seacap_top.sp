* Seacap top level
.include seacap_bias.sp
.include seacap_clkgen.sp
.include seacap_ca.sp
.include seacap_trim.sp
.include seacap_sh.sp
.include seacap_wires.sp

.subckt seacap_top VDD VSS VP VN VCM TOP BOT CTR CLK PD TRIM_SIGN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ COUNT3 COUNT2 COUNT1 COUNT0 OUT READY

* bias and clocks
Xbias VDD VSS PD PDB IBCA IBSH seacap_bias
Xclkgen VDD VSS CLK PD HOLD PDB PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CLKSEQ VDDL RSTSEQ READYSEQ READY
+ seacap_clkgen

* wake-up sequencer on the switched supply
Xseq CLKSEQ COUNT0 COUNT1 COUNT2 COUNT3 HOLD RSTSEQ READYSEQ VDDL VSS seacap_seq

* signal path
Xca VDD VSS VP VN VCM CTR TOP BOT OUTCA IBCA PD PDB PH1 PH1B PH1E PH1EB PH2 PH2B seacap_ca
Xtrim VDD VSS VP VN VCM CTR PH1 PH1B PH2 PH2B TRIM_SIGN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 seacap_trim
Xsh VDD VSS VCM OUTCA OUT IBSH PD PDB PH1 PH1B PH2 PH2B PH2E PH2EB seacap_sh

* estimated wiring
Xwires VSS CTR OUTCA OUT TOP BOT PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB seacap_wires
.ends seacap_top
