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

* bottom-plate switches, each sized with its plate, the termination plate always to ground in hold
xbank avdd avss vref p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 en pd_a arran_switchbank

* comparator core, VCM on the reference side
xcmp avdd avss vcm top strobe pd_a pd_b cmp arran_comparator

* VCM decoupling, about 2 pF of cap_cmim at the comparator's reference input
* Without it the pin's 10 ohm and the bus's 20 fF leave the reference input open to latch kickback.
xcvcm vcm avss cap_cmim w=36.5u l=36.5u

* estimated wire loads between the drawn blocks, until the macro is assembled
* Each drawn leaf's extraction carries its own wiring, the array's straps, plates and trunks
* included, so only the nets that run from block to block are estimated here.
* array to comparator input, about 150 um of Metal2
ctop_w top avss 25f
* VIN, VREF and VCM from the pins to the sampler, the switch bank and the core
cvin_w vin avss 40f
cvref_w vref avss 40f
cvcm_w vcm avss 20f
* control nets across the macro
cpd_w pd_a avss 30f
cpdb_w pd_b avss 20f
cstrobe_w strobe avss 15f
cen_w en avss 30f
.ends arran_analog
