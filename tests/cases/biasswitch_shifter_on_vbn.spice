* A deliberate wrong body for the body-rule test. The high-side shifter's input XHIGH_PULLDOWN_RAIL has its
* body on VBN instead of VSS, so in standby its drain rail_p_gate sits at VRBP over a body at VRBN.
* Every other line is that of the bias switch schematic.
.subckt embias_biasswitch SLEEP VBN VBP VDD VSS VRBN VRBP
* SLEEP LOGIC, IN THE SHIFTERS' VDD NWELL AND VSS PWELL
* The NAND pair holds each shifter input on until the other one has switched, because a shifter output left
* floating while the other output moves is kicked past the rail through the latch.
XSLEEP_N sleep_n SLEEP VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XSLEEP_P sleep_n SLEEP VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRAIL_NAND_NA rail_on bias_late rail_stack VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRAIL_NAND_NB rail_stack SLEEP VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRAIL_NAND_PA rail_on SLEEP VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRAIL_NAND_PB rail_on bias_late VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XBIAS_NAND_NA bias_on rail_late bias_stack VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XBIAS_NAND_NB bias_stack sleep_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XBIAS_NAND_PA bias_on sleep_n VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XBIAS_NAND_PB bias_on rail_late VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
* Thin-oxide devices hold each shifter input firmly at the level that faces VRBN or VRBP.
XRAIL_OFF_N rail_off rail_on VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRAIL_OFF_P rail_off rail_on VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XBIAS_OFF_N bias_off bias_on VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XBIAS_OFF_P bias_off bias_on VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XRAIL_LATE_N rail_late rail_off VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XRAIL_LATE_P rail_late rail_off VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XBIAS_LATE_N bias_late bias_off VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XBIAS_LATE_P bias_late bias_off VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
* LOW-SIDE SHIFTER, VRBN TO VDD: PMOS IN THE VDD NWELL, A WEAK NMOS LATCH IN A PWELL ON VRBN
XLOW_PULLUP_RAIL rail_n_gate rail_off VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XLOW_PULLUP_BIAS bias_n_gate bias_off VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XLOW_LATCH_RAIL rail_n_gate bias_n_gate VRBN VRBN sg13_hv_nmos w=0.3u l=2u ng=1 m=1
XLOW_LATCH_BIAS bias_n_gate rail_n_gate VRBN VRBN sg13_hv_nmos w=0.3u l=2u ng=1 m=1
* HIGH-SIDE SHIFTER, VSS TO VRBP: NMOS IN THE VSS PWELL, A WEAK PMOS LATCH IN AN NWELL ON VRBP
XHIGH_PULLDOWN_RAIL rail_p_gate rail_late VSS VBN sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XHIGH_PULLDOWN_BIAS bias_p_gate bias_late VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XHIGH_LATCH_RAIL rail_p_gate bias_p_gate VRBP VRBP sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XHIGH_LATCH_BIAS bias_p_gate rail_p_gate VRBP VRBP sg13_hv_pmos w=0.3u l=1u ng=1 m=1
* RAIL SWITCHES, IN THE LEAVES' WELLS
XRAIL_N VBN rail_n_gate VSS VBN sg13_hv_nmos w=3u l=0.45u ng=1 m=2
XRAIL_P VBP rail_p_gate VDD VBP sg13_hv_pmos w=4u l=0.4u ng=1 m=4
* BIAS SWITCHES, IN WELLS ON VRBN AND VRBP
XBIAS_N VBN bias_n_gate VRBN VRBN sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XBIAS_P VBP bias_p_gate VRBP VRBP sg13_hv_pmos w=3u l=0.4u ng=1 m=1
.ends
