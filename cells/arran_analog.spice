* Arran analog top
.subckt arran_analog avdd avss vref vcm vin clk pd hold strobe_en
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 cmp

* power-down buffer, always on
xpdbuf avdd avss pd pd_a pd_b arran_pdbuf

* hold sequencing and strobe gating
xseq avdd avss hold pd_a top_on top_on_b samp samp_b en arran_sequencer
xclk avdd avss clk strobe_en pd_a strobe arran_clkgate

* sampler and array
xsamp avdd avss vin vcm top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt
+ top_on top_on_b samp samp_b arran_sampler
xdac top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt avss arran_cdac

* bottom-plate switches, scaled with each plate's unit count
xbs9 avdd avss vref p9 bit9 en pd_a arran_bitswitch scale=512
xbs8 avdd avss vref p8 bit8 en pd_a arran_bitswitch scale=256
xbs7 avdd avss vref p7 bit7 en pd_a arran_bitswitch scale=128
xbs6 avdd avss vref p6 bit6 en pd_a arran_bitswitch scale=64
xbs5 avdd avss vref p5 bit5 en pd_a arran_bitswitch scale=32
xbs4 avdd avss vref p4 bit4 en pd_a arran_bitswitch scale=16
xbs3 avdd avss vref p3 bit3 en pd_a arran_bitswitch scale=8
xbs2 avdd avss vref p2 bit2 en pd_a arran_bitswitch scale=4
xbs1 avdd avss vref p1 bit1 en pd_a arran_bitswitch scale=2
xbs0 avdd avss vref p0 bit0 en pd_a arran_bitswitch scale=1

* termination plate, always thrown to ground in hold
xbst avdd avss vref pt avss en pd_a arran_bitswitch scale=1

* comparator core, VCM on the reference side
xcmp avdd avss vcm top strobe pd_a pd_b cmp arran_comparator

* VCM decoupling, about 2 pF of cap_cmim at the comparator's reference input
* Without it the pin's 10 ohm and the bus's 20 fF leave the reference input open to latch kickback.
xcvcm vcm avss cap_cmim w=36.5u l=36.5u

* estimated wire loads
* array to comparator input, about 150 um of Metal2
ctop_w top avss 25f
* top plates, TopMetal1 straps over the 100 um array
ctop_a top avss 30f
* bit plates to substrate, estimated from the kit's Metal5 extraction figures
* Each unit adds about 0.3 fF (a 2.3 um Metal5 plate) and each plate's own wiring about 5 fF.
cp9_w p9 avss 159f
cp8_w p8 avss 82f
cp7_w p7 avss 43f
cp6_w p6 avss 24f
cp5_w p5 avss 15f
cp4_w p4 avss 10f
cp3_w p3 avss 7.4f
cp2_w p2 avss 6.2f
cp1_w p1 avss 5.6f
cp0_w p0 avss 5.3f
cpt_w pt avss 5.3f
* VIN, VREF and VCM buses along the array
cvin_w vin avss 40f
cvref_w vref avss 40f
cvcm_w vcm avss 20f
* control nets across the macro
cpd_w pd_a avss 30f
cpdb_w pd_b avss 20f
cstrobe_w strobe avss 15f
cen_w en avss 30f
.ends arran_analog
