gate sections: one 8.5 um finger at 2.4 GHz, gate in 10 poly sections fed at both ends, against one lumped resistor
* plain ngspice on the schematic, outside signoff: make gate-sections (ngspice -b benches/gate_sections.sp)
* the finger of the pair: w = 8.5, l = 0.15, 125 uA (5 mA tail / 2 / 20 fingers), vds = vgs as in the
* cross-coupled pair, the pair's drawn junctions (ad = as = 0.165 w, pd = ps = w + 0.33)
* a ladder of n sections with half a section at each end charges through 1 + 2 / n^2 of rpoly / 12
* (1.02 for ten), so what the gate resistance adds reads about 2% less lumped than in sections
* ngspice drops a fractional m on an instance inside a subcircuit, so the finger benches are flat
* and the pair's sides (20 fingers: m = 2 a section) are subcircuits
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param w = 8.5
.param l = 0.15
.param n = 10
* poly of one finger end to end (rp1 is the kit's poly sheet: 48.2 ohm/sq at tt)
.param rpoly = {rp1 * w / l}
.param rsec = {rpoly / n}
* one lumped resistor for a finger fed at both ends
.param rlump = {rpoly / 12}
* the whole gate of a finger as drawn in layout/pair.tcl (doc/gate.rst): finger, necks and licons,
* with two licons a pad (now) and one (before)
.param rnow = {rp1 * (w / (12 * l) + 0.587) + rcp1 / 2}
.param rwas = {rp1 * (w / (12 * l) + 0.894) + rcp1}

* bias: a diode-connected replica at 125 uA; the buffer holds gates and drains at its voltage, ac ground
ibias 0 bias 125u
xrep bias bias 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83
ebias dc 0 bias 0 1

* ideal: no gate resistance
vgi gi dc dc 0 ac 1
vdi di dc 0
xi di gi 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83

* lumped: rpoly / 12 in series with the gate
vgl gl dc dc 0 ac 1
vdl dl dc 0
rl gl gli {rlump}
xl dl gli 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83

* sections: ten tenths of the finger on a poly ladder fed at both ends (half a section at each end)
vgs gs dc dc 0 ac 1
vds ds dc 0
rs0 gs s1 {rsec / 2}
rs1 s1 s2 {rsec}
rs2 s2 s3 {rsec}
rs3 s3 s4 {rsec}
rs4 s4 s5 {rsec}
rs5 s5 s6 {rsec}
rs6 s6 s7 {rsec}
rs7 s7 s8 {rsec}
rs8 s8 s9 {rsec}
rs9 s9 s10 {rsec}
rs10 s10 gs {rsec / 2}
xs1 ds s1 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=0.1
xs2 ds s2 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=0.1
xs3 ds s3 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=0.1
xs4 ds s4 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=0.1
xs5 ds s5 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=0.1
xs6 ds s6 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=0.1
xs7 ds s7 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=0.1
xs8 ds s8 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=0.1
xs9 ds s9 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=0.1
xs10 ds s10 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=0.1

* the pair of benches/pair_conductance.sp, each side 20 fingers, with each gate model
.subckt side_lump d g s b rg=1m
rg g gi {rg / 20}
x1 d gi s b sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=20
.ends side_lump

.subckt side_sec d g s b
r0 g s1 {rsec / 2 / 20}
r1 s1 s2 {rsec / 20}
r2 s2 s3 {rsec / 20}
r3 s3 s4 {rsec / 20}
r4 s4 s5 {rsec / 20}
r5 s5 s6 {rsec / 20}
r6 s6 s7 {rsec / 20}
r7 s7 s8 {rsec / 20}
r8 s8 s9 {rsec / 20}
r9 s9 s10 {rsec / 20}
r10 s10 g {rsec / 2 / 20}
x1 d s1 s b sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=2
x2 d s2 s b sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=2
x3 d s3 s b sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=2
x4 d s4 s b sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=2
x5 d s5 s b sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=2
x6 d s6 s b sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=2
x7 d s7 s b sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=2
x8 d s8 s b sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=2
x9 d s9 s b sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=2
x10 d s10 s b sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.4025 as=1.4025 pd=8.83 ps=8.83 m=2
.ends side_sec

vdd vdd 0 1.8
* 1 A ac test current into p, out of n; 5 mA tail; 1 mH is open at 2.4 GHz
* ideal gates
it1 t1 0 5m
lp1 vdd p1 1m
ln1 vdd n1 1m
iac1 n1 p1 dc 0 ac 1
xa1 p1 n1 t1 0 side_lump
xb1 n1 p1 t1 0 side_lump
* sections
it2 t2 0 5m
lp2 vdd p2 1m
ln2 vdd n2 1m
iac2 n2 p2 dc 0 ac 1
xa2 p2 n2 t2 0 side_sec
xb2 n2 p2 t2 0 side_sec
* lumped rpoly / 12
it3 t3 0 5m
lp3 vdd p3 1m
ln3 vdd n3 1m
iac3 n3 p3 dc 0 ac 1
xa3 p3 n3 t3 0 side_lump rg={rlump}
xb3 n3 p3 t3 0 side_lump rg={rlump}
* the layout's whole gate, two licons a pad
it4 t4 0 5m
lp4 vdd p4 1m
ln4 vdd n4 1m
iac4 n4 p4 dc 0 ac 1
xa4 p4 n4 t4 0 side_lump rg={rnow}
xb4 n4 p4 t4 0 side_lump rg={rnow}
* the layout's whole gate, one licon a pad
it5 t5 0 5m
lp5 vdd p5 1m
ln5 vdd n5 1m
iac5 n5 p5 dc 0 ac 1
xa5 p5 n5 t5 0 side_lump rg={rwas}
xb5 n5 p5 t5 0 side_lump rg={rwas}

.control
op
let vb = v(bias)
let idc_one = -i(vdi) * 1e6
let idc_sec = -i(vds) * 1e6
echo "bias: vgs = vds = $&vb V; dc drain current one finger $&idc_one uA, ten tenths $&idc_sec uA"
ac lin 1 2.4g 2.4g
let f = 2.4e9
let rpoly_ohm = @rl[resistance] * 12
let rlump_ohm = @rl[resistance]
echo "finger poly end to end $&rpoly_ohm ohm; lumped rpoly / 12 = $&rlump_ohm ohm"
* transconductance: ac drain current into the held drain per volt on the gate; delay from its phase
let y21_ideal = -i(vdi)
let y21_lump = -i(vdl)
let y21_sec = -i(vds)
let gm_ideal_ms = mag(y21_ideal) * 1e3
let gm_lump_ms = mag(y21_lump) * 1e3
let gm_sec_ms = mag(y21_sec) * 1e3
let delay_ideal_ps = -cph(y21_ideal) / (2 * pi * f) * 1e12
let delay_lump_ps = -cph(y21_lump) / (2 * pi * f) * 1e12
let delay_sec_ps = -cph(y21_sec) / (2 * pi * f) * 1e12
let gm_ratio = gm_lump_ms / gm_sec_ms
let delay_ratio = delay_lump_ps / delay_sec_ps
echo "gm_ideal_ms = $&gm_ideal_ms"
echo "gm_sections_ms = $&gm_sec_ms"
echo "gm_lumped_ms = $&gm_lump_ms"
echo "gm_lumped_over_sections = $&gm_ratio"
echo "delay_ideal_ps = $&delay_ideal_ps"
echo "delay_sections_ps = $&delay_sec_ps"
echo "delay_lumped_ps = $&delay_lump_ps"
echo "delay_lumped_over_sections = $&delay_ratio"
* the part that the gate resistance adds, against the ladder's own 1 + 2 / n^2 = 1.02 (see the title's notes)
let added_delay_ratio = (delay_lump_ps - delay_ideal_ps) / (delay_sec_ps - delay_ideal_ps)
echo "added_delay_lumped_over_sections = $&added_delay_ratio"
* input admittance: ac gate current per volt; conductance and capacitance
let y11_ideal = -i(vgi)
let y11_lump = -i(vgl)
let y11_sec = -i(vgs)
let gin_ideal_us = real(y11_ideal) * 1e6
let gin_lump_us = real(y11_lump) * 1e6
let gin_sec_us = real(y11_sec) * 1e6
let cin_ideal_ff = imag(y11_ideal) / (2 * pi * f) * 1e15
let cin_lump_ff = imag(y11_lump) / (2 * pi * f) * 1e15
let cin_sec_ff = imag(y11_sec) / (2 * pi * f) * 1e15
let gin_ratio = gin_lump_us / gin_sec_us
let cin_ratio = cin_lump_ff / cin_sec_ff
echo "gin_ideal_us = $&gin_ideal_us"
echo "gin_sections_us = $&gin_sec_us"
echo "gin_lumped_us = $&gin_lump_us"
echo "gin_lumped_over_sections = $&gin_ratio"
echo "cin_ideal_ff = $&cin_ideal_ff"
echo "cin_sections_ff = $&cin_sec_ff"
echo "cin_lumped_ff = $&cin_lump_ff"
echo "cin_lumped_over_sections = $&cin_ratio"
let added_gin_ratio = (gin_lump_us - gin_ideal_us) / (gin_sec_us - gin_ideal_us)
echo "added_gin_lumped_over_sections = $&added_gin_ratio"
* the pair: differential admittance between the drains
let g_ideal_ms = -real(1 / (v(p1) - v(n1))) * 1e3
let g_sec_ms = -real(1 / (v(p2) - v(n2))) * 1e3
let g_lump_ms = -real(1 / (v(p3) - v(n3))) * 1e3
let g_now_ms = -real(1 / (v(p4) - v(n4))) * 1e3
let g_was_ms = -real(1 / (v(p5) - v(n5))) * 1e3
let c_ideal_ff = imag(1 / (v(p1) - v(n1))) / (2 * pi * f) * 1e15
let c_sec_ff = imag(1 / (v(p2) - v(n2))) / (2 * pi * f) * 1e15
let c_lump_ff = imag(1 / (v(p3) - v(n3))) / (2 * pi * f) * 1e15
let c_now_ff = imag(1 / (v(p4) - v(n4))) / (2 * pi * f) * 1e15
let c_was_ff = imag(1 / (v(p5) - v(n5))) / (2 * pi * f) * 1e15
let g_ratio = g_lump_ms / g_sec_ms
let rnow_ohm = @r.xa4.rg[resistance]
let rwas_ohm = @r.xa5.rg[resistance]
echo "g_neg_ideal_ms = $&g_ideal_ms"
echo "g_neg_sections_ms = $&g_sec_ms"
echo "g_neg_lumped_ms = $&g_lump_ms"
echo "g_neg_lumped_over_sections = $&g_ratio"
echo "g_neg_layout_two_licons_ms = $&g_now_ms"
echo "g_neg_layout_one_licon_ms = $&g_was_ms"
echo "c_diff_ideal_ff = $&c_ideal_ff"
echo "c_diff_sections_ff = $&c_sec_ff"
echo "c_diff_lumped_ff = $&c_lump_ff"
echo "c_diff_layout_two_licons_ff = $&c_now_ff"
echo "c_diff_layout_one_licon_ff = $&c_was_ff"
let added_c_ratio = (c_lump_ff - c_ideal_ff) / (c_sec_ff - c_ideal_ff)
echo "added_c_diff_lumped_over_sections = $&added_c_ratio"
echo "gate resistance a side: two licons $&rnow_ohm ohm, one licon $&rwas_ohm ohm"
.endc
.end
