* pga_ota two-stage Miller OTA

.subckt pga_ota inp inn outp outn cmctl nbias ncas pbias pcas ptail o1n o1p topn topp vdd vss

* Currents are the schematic's operating point at tt, 1.8 V and 27 C, with
* the register at reset.
* Junction areas assume shared-drain fingers, with 0.15 um2 and 1 um of
* perimeter per um of width. Give nf as the drawn finger count, because the
* models are binned by the width of one finger.

* tail, 308 uA at tt
xm0 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=1 nf=60 ad=54 as=54 pd=360 ps=360

* input pair, 250 um2 each for offset
* L = 0.5 um gives gm/I_D near 16 and leaves the tail 0.35 V at ss_cold.
xm1 foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=96 ad=90 as=90 pd=600 ps=600
xm2 foldn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=96 ad=90 as=90 pd=600 ps=600

* folding sinks, 203 uA on nbias at tt
* Keep them under the PMOS loads' current at every corner, so that the CMFB
* alone can raise the first-stage outputs when the pair carries nothing.
xm5a foldn nbias vss vss sky130_fd_pr__nfet_01v8 w=108 l=2 nf=12 ad=16.2 as=16.2 pd=108 ps=108
xm6a foldp nbias vss vss sky130_fd_pr__nfet_01v8 w=108 l=2 nf=12 ad=16.2 as=16.2 pd=108 ps=108

* folding sinks, 181 uA on cmctl at tt
xm5b foldn cmctl vss vss sky130_fd_pr__nfet_01v8 w=72 l=2 nf=8 ad=10.8 as=10.8 pd=72 ps=72
xm6b foldp cmctl vss vss sky130_fd_pr__nfet_01v8 w=72 l=2 nf=8 ad=10.8 as=10.8 pd=72 ps=72

* NMOS cascodes, 230 uA at tt
xm3 o1n ncas foldn vss sky130_fd_pr__nfet_01v8 w=90 l=1 nf=10 ad=13.5 as=13.5 pd=90 ps=90
xm4 o1p ncas foldp vss sky130_fd_pr__nfet_01v8 w=90 l=1 nf=10 ad=13.5 as=13.5 pd=90 ps=90

* PMOS cascodes, LVT to keep pcas above the driver gate range
xm9 o1n pcas ldn vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 ad=36 as=36 pd=240 ps=240
xm10 o1p pcas ldp vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 ad=36 as=36 pd=240 ps=240

* PMOS loads, L = 2 um for low flicker noise
xm7 ldn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=2 nf=20 ad=27 as=27 pd=180 ps=180
xm8 ldp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=2 nf=20 ad=27 as=27 pd=180 ps=180

* output drivers
xm11 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=14.4 as=14.4 pd=96 ps=96
xm12 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=14.4 as=14.4 pd=96 ps=96

* output loads
xm13 outn nbias vss vss sky130_fd_pr__nfet_01v8 w=212 l=2 nf=16 ad=32 as=32 pd=212 ps=212
xm14 outp nbias vss vss sky130_fd_pr__nfet_01v8 w=212 l=2 nf=16 ad=32 as=32 pd=212 ps=212

* Miller capacitors and nulling resistors
* Build each 6 pF capacitor from four units, since the generator draws a MIM
* of at most 30 um a side.
* The fourth unit of each side has its top plate on its own port, for the
* crossing switches of pga_cross.
xcc1a o1n zn sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc1b o1n zn sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc1c o1n zn sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc1d topn zn sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc2a o1p zp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc2b o1p zp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc2c o1p zp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc2d topp zp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrz1 zn outn vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xrz2 zp outp vss sky130_fd_pr__res_high_po w=1.41 l=3.5

.ends pga_ota
