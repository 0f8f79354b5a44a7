* Design 3 as first sized: thick oxide where standby holds more than VDD, the two shifter inputs that are
* off only while active thin-oxide, one SLEEP inverter in the leaves' wells
.subckt embias_biasswitch SLEEP VBN VBP VDD VSS VRBN VRBP
* SLEEP INVERTER, IN THE LEAVES' WELLS
XINV_N wake SLEEP VSS VBN sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XINV_P wake SLEEP VDD VBP sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
* LOW-SIDE SHIFTER, VRBN TO VDD: PMOS IN A VDD NWELL, A WEAK NMOS LATCH IN A PWELL ON VRBN
XLOW_PULLUP_RAIL rail_n_gate SLEEP VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XLOW_PULLUP_BIAS bias_n_gate wake VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XLOW_LATCH_RAIL rail_n_gate bias_n_gate VRBN VRBN sg13_hv_nmos w=0.3u l=2u ng=1 m=1
XLOW_LATCH_BIAS bias_n_gate rail_n_gate VRBN VRBN sg13_hv_nmos w=0.3u l=2u ng=1 m=1
* HIGH-SIDE SHIFTER, VSS TO VRBP: NMOS IN A PWELL ON VSS, A WEAK PMOS LATCH IN AN NWELL ON VRBP
XHIGH_PULLDOWN_RAIL rail_p_gate wake VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XHIGH_PULLDOWN_BIAS bias_p_gate SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XHIGH_LATCH_RAIL rail_p_gate bias_p_gate VRBP VRBP sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XHIGH_LATCH_BIAS bias_p_gate rail_p_gate VRBP VRBP sg13_hv_pmos w=0.3u l=2u ng=1 m=1
* RAIL SWITCHES, IN THE LEAVES' WELLS
XRAIL_N VBN rail_n_gate VSS VBN sg13_hv_nmos w=3u l=0.45u ng=1 m=2
XRAIL_P VBP rail_p_gate VDD VBP sg13_hv_pmos w=4u l=0.4u ng=1 m=4
* BIAS SWITCHES, IN WELLS ON VRBN AND VRBP
XBIAS_N VBN bias_n_gate VRBN VRBN sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XBIAS_P VBP bias_p_gate VRBP VRBP sg13_hv_pmos w=3u l=0.4u ng=1 m=1
.ends
