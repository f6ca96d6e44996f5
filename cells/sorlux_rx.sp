* sorlux_rx top level
.subckt sorlux_rx VDD VSS PD CLK DOUT TRIM0 TRIM1 TRIM2 TEST_EN RANGE IINJ INJ_DATA

* bias
xbias VDD VSS VBP VBT rx_bias

* input stage and threshold
xtia VDD VSS PD TIA_OUT VBT rx_tia
xref VSS TIA_OUT REF rx_ref

* DC light cancellation
xdcr VDD VSS PD REF VBT rx_dcr

* equalizer, polarity so that light gives DOUT = 1
xctle VDD VSS REF TIA_OUT EQP EQN VBP TRIM0 TRIM1 TRIM2 TEST_EN RANGE rx_ctle

* noise bandwidth, trimmed with the equalizer
xlpf VSS EQP EQN SLP SLN TRIM0 TRIM1 TRIM2 rx_lpf

* decision
xslicer VDD VSS SLP SLN CLK DOUT DOUTB rx_slicer

* production test current
xinj VDD VSS IINJ INJ_DATA TEST_EN PD rx_inj

* estimated wire loads between blocks
* They stay here when the blocks are drawn, because an extracted block holds only its own wiring.
cwtia_out TIA_OUT VSS 15f $ TIA to the CTLE gate and the averager, about 150 um
cwref REF VSS 10f $ averager to the CTLE gate
cweqp EQP VSS 15f $ CTLE to the low pass beside the slicer, about 150 um
cweqn EQN VSS 15f
cwvbp VBP VSS 15f $ bias to the CTLE tails
cwvbt VBT VSS 15f $ bias to the TIA sources
.ends sorlux_rx
