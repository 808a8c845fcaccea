* first integrator OTA
.subckt ota inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* tail
* 80 uA; W/L 80 at the density of the top sources, 0.14 V Vdsat at ss_cold
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=340 l=4.25 ad=98.6 as=98.6 pd=680.58 ps=680.58 nf=1

* input pair
* 400 um2 each for a 3-sigma pair offset near 1.2 mV; body on the tail to drop the body effect
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58 nf=1
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58 nf=1

* folding sinks
* 8 um long, because at a fixed current their flicker noise falls with the
* square of the length. W/L is 7% below the reference's, because vbn is shared
* with the second OTA and the longer device carries more current at the same
* gate voltage. Longer sinks cost hold-phase margin and deepen the
* summing-node kick, because they add capacitance at the folding nodes.
XMN1 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=140 l=8 ad=40.6 as=40.6 pd=280.58 ps=280.58 nf=1
XMN2 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=140 l=8 ad=40.6 as=40.6 pd=280.58 ps=280.58 nf=1
* a quarter of the sink current follows the common-mode feedback
* 8 um long for noise and trimmed as the sinks. Longer would slow the common-mode loop further.
XMF1 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=46.6 l=8 ad=13.51 as=13.51 pd=93.78 ps=93.78 nf=1
XMF2 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=46.6 l=8 ad=13.51 as=13.51 pd=93.78 ps=93.78 nf=1

* NMOS cascodes
XMC1 outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1
XMC2 outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1

* PMOS sources and cascodes
* 40 uA a side, at least the slew current; 720 um2 for matching
XMP1 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=4.25 ad=49.3 as=49.3 pd=340.58 ps=340.58 nf=1
XMP2 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=4.25 ad=49.3 as=49.3 pd=340.58 ps=340.58 nf=1
XMPC1 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1
XMPC2 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1
.ends
