* Seacap estimated wire loads
* Estimates for the schematic only. Once a block is drawn and extracted, the nets it holds lose their entry here.
* The charge-amplifier core is drawn, so CTR's entry is the parent's route alone, from the core's TopMetal2
* pin to the trim array and the sensor pads, at the assembly's budget. OUTCA keeps its entry for the route
* from the core to the S/H.
.subckt seacap_wires VSS CTR OUTCA OUT TOP BOT PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB

* signal path
CWCTR CTR VSS 30f
CWOUTCA OUTCA VSS 40f
CWOUT OUT VSS 30f
CWTOP TOP VSS 30f
CWBOT BOT VSS 30f

* phase lines across the macro
CWPH1 PH1 VSS 25f
CWPH1B PH1B VSS 25f
CWPH1E PH1E VSS 15f
CWPH1EB PH1EB VSS 15f
CWPH2 PH2 VSS 25f
CWPH2B PH2B VSS 25f
CWPH2E PH2E VSS 15f
CWPH2EB PH2EB VSS 15f
.ends seacap_wires
