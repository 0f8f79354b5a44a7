* Fill slice: continues the rails, the isolated PWell, nBuLay, the NWells and the body tracks, no devices
.subckt embias_fill_1 VDD VSS VBN VBP
.ends
