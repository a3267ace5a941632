hoist-quartz model characterisation: bridge energy per drive cycle, two buffer states and codes
.include header.spice
.include cells.spice
.param period=31.29n
* empty buffers at code 1, and buffers near their cycle-40 state at code 64
.param code_a=1 b1_a=0 b2_a=0 b3_a=0
.param code_b=64 b1_b=0.07 b2_b=0.24 b3_b=0.56

.func bit(value, position) {floor(value / pow(2, position)) - 2 * floor(value / pow(2, position + 1))}

* supplies, metered apart for each state
vddpa vddpa 0 {vddb}
vddba vddba 0 {vddb}
vddsa vddsa 0 {vddb}
vlogica logica 0 {vdd}
vddbb vddbb 0 {vddb}
vddsb vddsb 0 {vddb}
vlogicb logicb 0 {vdd}
vdd vdd 0 {vdd}

* toggles at the series resonance through a kit inverter into the drive flip-flop's force inputs
vlevel levelsrc 0 pulse({vdd} 0 5n 50p 50p {period / 2 - 50p} {period})
xlevel level levelsrc vdd 0 sg13g2_inv_1

* static inputs
rrun vdd run 1k
rhold hold 0 1k
rpark park 0 1k
rstep vdd step_on 1k
rforce vdd force 1k
rlow low 0 1k
vca6 ca6 0 {vdd * bit(code_a, 6)}
vca5 ca5 0 {vdd * bit(code_a, 5)}
vca4 ca4 0 {vdd * bit(code_a, 4)}
vca3 ca3 0 {vdd * bit(code_a, 3)}
vca2 ca2 0 {vdd * bit(code_a, 2)}
vca1 ca1 0 {vdd * bit(code_a, 1)}
vca0 ca0 0 {vdd * bit(code_a, 0)}
vcb6 cb6 0 {vdd * bit(code_b, 6)}
vcb5 cb5 0 {vdd * bit(code_b, 5)}
vcb4 cb4 0 {vdd * bit(code_b, 4)}
vcb3 cb3 0 {vdd * bit(code_b, 3)}
vcb2 cb2 0 {vdd * bit(code_b, 2)}
vcb1 cb1 0 {vdd * bit(code_b, 1)}
vcb0 cb0 0 {vdd * bit(code_b, 0)}

* state a
xpha logica 0 pola run hold park step_on
+ pupa pdfpa pdspa c1pa c2pa c3pa d1pa d2pa d3pa
+ puna pdfna pdsna c1na c2na c3na d1na d2na d3na latcha low low low force level
+ ca0 ca1 ca2 ca3 ca4 ca5 ca6 sa0 sa1 sa2 sa3 sa4 sa5 sa6 hq_phase_gen
xlegpa vddba vddpa vddsa 0 xpa vsna b1a b2a b3a pupa pdfpa pdspa c1pa c2pa c3pa d1pa d2pa d3pa hq_bridge_leg
xlegna vddba vddpa vddsa 0 xna vsna b1a b2a b3a puna pdfna pdsna c1na c2na c3na d1na d2na d3na hq_bridge_leg
xbanka vddba 0 vsna sa0 sa1 sa2 sa3 sa4 sa5 sa6 hq_sense_bank
cvsna vsna 0 45f
xcb1a b1a 0 cap_cmim w=302.5u l=302.5u m=1
xcb2a b2a 0 cap_cmim w=302.5u l=302.5u m=1
xcb3a b3a 0 cap_cmim w=302.5u l=302.5u m=1
lma xpa ma1 6.2m
cma ma1 ma2 4f
rma ma2 ma3 50
vima ma3 xna 0
c0a xpa xna 1.5p
cppa xpa 0 2p
cpna xna 0 2p
clatcha latcha 0 5f

* state b
xphb logicb 0 polb run hold park step_on
+ pupb pdfpb pdspb c1pb c2pb c3pb d1pb d2pb d3pb
+ punb pdfnb pdsnb c1nb c2nb c3nb d1nb d2nb d3nb latchb low low low force level
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 hq_phase_gen
xlegpb vddbb vddppb vddsb gndpb xpb vsnb b1pb b2pb b3pb pupb pdfpb pdspb c1pb c2pb c3pb d1pb d2pb d3pb hq_bridge_leg
xlegnb vddbb vddpnb vddsb gndnb xnb vsnb b1nb b2nb b3nb punb pdfnb pdsnb c1nb c2nb c3nb d1nb d2nb d3nb hq_bridge_leg
* each leg's buffer, pull-up and ground currents, for its switch windows and conductances
vb1p b1b b1pb 0
vb2p b2b b2pb 0
vb3p b3b b3pb 0
vddppb vddppb 0 {vddb}
vgndpb gndpb 0 0
vb1n b1b b1nb 0
vb2n b2b b2nb 0
vb3n b3b b3nb 0
vddpnb vddpnb 0 {vddb}
vgndnb gndnb 0 0
xbankb vddbb 0 vsnb sb0 sb1 sb2 sb3 sb4 sb5 sb6 hq_sense_bank
cvsnb vsnb 0 45f
xcb1b b1b 0 cap_cmim w=302.5u l=302.5u m=1
xcb2b b2b 0 cap_cmim w=302.5u l=302.5u m=1
xcb3b b3b 0 cap_cmim w=302.5u l=302.5u m=1
lmb xpb mb1 6.2m
cmb mb1 mb2 4f
rmb mb2 mb3 50
vimb mb3 xnb 0
c0b xpb xnb 1.5p
cppb xpb 0 2p
cpnb xnb 0 2p
clatchb latchb 0 5f

.ic v(b1a)={b1_a * vddb} v(b2a)={b2_a * vddb} v(b3a)={b3_a * vddb}
.ic v(b1b)={b1_b * vddb} v(b2b)={b2_b * vddb} v(b3b)={b3_b * vddb}

* gear integration, as in the bridge testbench
.options method=gear

.control
save time v(pola) v(polb) v(xpb) v(xnb) v(b1b) v(b2b) v(b3b)
+ i(vb1p) i(vb2p) i(vb3p) i(vddppb) i(vgndpb) i(vb1n) i(vb2n) i(vb3n) i(vddpnb) i(vgndnb)
+ i(vddba) i(vddsa) i(vlogica) i(vddbb) i(vddsb) i(vlogicb)
tran 20p 132n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata bridge.dat v(pola) v(polb) v(xpb) v(xnb) v(b1b) v(b2b) v(b3b)
+ i(vb1p) i(vb2p) i(vb3p) i(vddppb) i(vgndpb) i(vb1n) i(vb2n) i(vb3n) i(vddpnb) i(vgndnb)
+ i(vddba) i(vddsa) i(vlogica) i(vddbb) i(vddsb) i(vlogicb)
.endc
.end
