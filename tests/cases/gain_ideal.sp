Gain table of an ideal 8x stage behind 25 ohm

* The stage has 444 ohm from each pin to a 0.4 V virtual ground (888 ohm
* differential), so the pins see 888/938 of the source, 5.33% less. The
* table is written twice, divided by the pin voltages and by the source.

* source
vsp sp 0 dc 0.425
vsn sn 0 dc 0.375
rsp sp inp 25
rsn sn inn 25

* stage
rinp inp vg 444
rinn inn vg 444
vg vg 0 dc 0.4
ep outp cm inp inn 4
en cm outn inp inn 4
vcm cm 0 dc 0.9

.control
set num_threads=1

* run both input levels
op
alter vsp dc = 0.45
alter vsn dc = 0.35
op

* write the tables
let vin1 = op1.v(inp) - op1.v(inn)
let vsource1 = op1.v(sp) - op1.v(sn)
let vout1 = op1.v(outp) - op1.v(outn)
let vin2 = v(inp) - v(inn)
let vsource2 = v(sp) - v(sn)
let vout2 = v(outp) - v(outn)
echo "# setting nominal vin1 vout1 vin2 vout2, divided by the pins" > gain_pins.txt
echo "x8 8 $&vin1 $&vout1 $&vin2 $&vout2" >> gain_pins.txt
echo "# setting nominal vin1 vout1 vin2 vout2, divided by the source" > gain_source.txt
echo "x8 8 $&vsource1 $&vout1 $&vsource2 $&vout2" >> gain_source.txt
.endc

.end
