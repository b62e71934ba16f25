v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -800 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -760 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -680 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 -640 0 0 {name=p5 lab=qb}
C {devices/ipin.sym} -400 -600 0 0 {name=p6 lab=tr0}
C {devices/ipin.sym} -400 -560 0 0 {name=p7 lab=tr1}
C {devices/ipin.sym} -400 -520 0 0 {name=p8 lab=tr2}
C {devices/ipin.sym} -400 -480 0 0 {name=p9 lab=tr3}
C {devices/ipin.sym} -400 -440 0 0 {name=p10 lab=tr4}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=tr5}
C {devices/ipin.sym} -400 -360 0 0 {name=p12 lab=tr6}
C {devices/iopin.sym} -400 -320 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p14 lab=vss}
T {sampler: StrongARM (evaluates on clk high) + driven output with keeper + 7-bit signed offset trim} -400 -900 0 0 0.3 0.3 {}
T {q = 1 when inp - inn > threshold at the rising clk edge; threshold = +mag x LSB for tr6 = 0, -mag x LSB for tr6 = 1 (mag = tr5..tr0, LSB about 2.5 mV); code 0 = the untrimmed comparator} -400 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.36p ps=10.04u pd=1.36u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {tail: 8 um; after integration it is the latch NMOS path to vss, and its drop slows regeneration} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=M1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.53p ad=1.02p ps=8.04u pd=1.36u}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l19 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l20 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l22 sig_type=std_logic lab=vss}
T {input pair: 6 um, the current and integration gain that regeneration needs; cin ~10 fF < 15 fF} -160 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=M2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.53p ad=1.02p ps=8.04u pd=1.36u}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l23 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l24 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=M3 l=0.13u w=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.765p ad=0.51p ps=5.04u pd=1.36u}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l27 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l28 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l29 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {cross-coupled NMOS: 3.0 um (4 x 0.75, on one diffusion with the input pair); against the compact core's 4.5 fF of wire a node, 4.5 um added more capacitance than gm (doc/notes/sampler_quad-compact-core.md)} -160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M4 l=0.13u w=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.765p ad=0.51p ps=5.04u pd=1.36u}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l31 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l32 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l33 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -450 0 0 {name=M5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {devices/lab_pin.sym} -180 -420 0 0 {name=l35 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} -220 -450 0 0 {name=l36 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} -180 -480 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -450 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS: 0.45 um; with the latch bias they only restore the loser, and 0.9 um read 4 ps slower at slow_cold} -160 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=M6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l39 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l40 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -450 0 0 {name=M7 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.204p ps=3.76u pd=0.68u}
C {devices/lab_pin.sym} -380 -420 0 0 {name=l43 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} -420 -450 0 0 {name=l44 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -380 -480 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -450 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -450 0 0 {name=MLp l=0.5u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -980 -420 0 0 {name=l1 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} -1020 -450 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 -480 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 -450 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -300 0 0 {name=MLn l=0.5u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -980 -270 0 0 {name=l5 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} -1020 -300 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 -330 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 -300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {latch bias: 4 trim units (23 uA at tt) into rp and rn hold their common level at 0.6-0.7 V while they part, where the NMOS has gm; at the CMOS midpoint (0.55 V) slow_cold left 3 uA a device. No current in reset (Vsd = 0). doc/notes/sampler-regeneration.md} -1000 -560 0 0 0.2 0.2 {}
T {reset PMOS: rp/rn 1.2 um, dip/din 0.6 um, back to vdd in the 500 ps low phase (no memory)} -360 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -450 0 0 {name=M8 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.204p ps=3.76u pd=0.68u}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l47 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l48 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l51 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l52 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l55 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l56 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {Output: inverters on rp/rn (same state, low, at every evaluation start, so their load on rp/rn carries no memory of the last decision), then q and qb driven straight from them and held by a weak keeper through the reset phase.} 800 -730 0 0 0.2 0.2 {}
T {Set: sp rises -> qb pulled down by MQBN, and spb = NOT sp pulls q up by MQP; reset likewise from sn. In reset sp = sn = 0, every driver is off and the keeper holds q. One gate after sp instead of the two of an SR latch, whose stacked PMOS rise made q 180 ps late after sp (doc/notes/sampler-clk-to-q.md).} 800 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -550 0 0 {name=MI1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.51p ps=7.36u pd=0.68u}
C {devices/lab_pin.sym} 770 -520 0 0 {name=l59 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 730 -550 0 0 {name=l60 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 770 -580 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 -550 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {sp = NOT rp: rises when inp wins; PMOS-heavy 3.0/0.6 um (only the rise is timed), trip below the common level the latch bias holds; drives 5.6 fF of wire to the output stage beside the core (0.75/0.15 um read 525-545 ps at slow_cold)} 790 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -450 0 0 {name=MI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 770 -480 0 0 {name=l63 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 730 -450 0 0 {name=l64 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 770 -420 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -450 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -550 0 0 {name=MI3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.51p ps=7.36u pd=0.68u}
C {devices/lab_pin.sym} 1920 -520 0 0 {name=l67 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1880 -550 0 0 {name=l68 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1920 -580 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -550 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {sn = NOT rn} 1940 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -450 0 0 {name=MI4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1920 -480 0 0 {name=l71 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1880 -450 0 0 {name=l72 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1920 -420 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -450 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -550 0 0 {name=MJ1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1020 -520 0 0 {name=l75 sig_type=std_logic lab=spb}
C {devices/lab_pin.sym} 980 -550 0 0 {name=l76 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1020 -580 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -550 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {spb = NOT sp, drives MQP; NMOS-heavy 0.6/2.4 um, only its fall (q's rise) is timed} 1040 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -450 0 0 {name=MJ2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.408p ps=6.16u pd=0.68u}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l79 sig_type=std_logic lab=spb}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l80 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -550 0 0 {name=MJ3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 2170 -520 0 0 {name=l83 sig_type=std_logic lab=snb}
C {devices/lab_pin.sym} 2130 -550 0 0 {name=l84 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2170 -580 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2170 -550 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {snb = NOT sn, drives MQBP} 2190 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -450 0 0 {name=MJ4 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.408p ps=6.16u pd=0.68u}
C {devices/lab_pin.sym} 2170 -480 0 0 {name=l87 sig_type=std_logic lab=snb}
C {devices/lab_pin.sym} 2130 -450 0 0 {name=l88 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2170 -420 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2170 -450 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -550 0 0 {name=MQP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=0.68u}
C {devices/lab_pin.sym} 1270 -520 0 0 {name=l91 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1230 -550 0 0 {name=l92 sig_type=std_logic lab=spb}
C {devices/lab_pin.sym} 1270 -580 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 -550 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {q drivers: 4.0/1.6 um for the deser input (its gate and inverter, 10 fF of wire) and q's own 8 fF of drawn wire} 1290 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -450 0 0 {name=MQN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 1270 -480 0 0 {name=l95 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1230 -450 0 0 {name=l96 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1270 -420 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 -450 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -550 0 0 {name=MQBP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=0.68u}
C {devices/lab_pin.sym} 1520 -520 0 0 {name=l99 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1480 -550 0 0 {name=l100 sig_type=std_logic lab=snb}
C {devices/lab_pin.sym} 1520 -580 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -550 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -450 0 0 {name=MQBN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l103 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l104 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1520 -420 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -300 0 0 {name=MK1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1270 -270 0 0 {name=l107 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l108 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1270 -330 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 -300 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {keeper: long and narrow, loses to the drivers by ~10x, holds q/qb through reset} 1290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -200 0 0 {name=MK2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1270 -230 0 0 {name=l111 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1230 -200 0 0 {name=l112 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1270 -170 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 -200 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MK3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l115 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l116 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MK4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l119 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l120 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l122 sig_type=std_logic lab=vss}
T {Offset trim: per side and bit k, 2^k PMOS current units (source vdd) behind a PMOS bit switch on the integration node. Bit k closes its switch on BOTH sides (gate trb_k), so both nodes take the same switch capacitance and only current is unequal.} -400 130 0 0 0.2 0.2 {}
T {The sign sets the unit gates: vgp = vbp, vgn = vdd for tr6 = 0 (current into dip slows its fall: threshold up); vgp = vdd, vgn = vbp for tr6 = 1 (threshold down). Code 0: every switch open, both sides identical.} -400 155 0 0 0.2 0.2 {}
T {No clock in the trim: in reset dip = din = vdd, so a unit has Vsd = 0 and carries no current; it conducts only as its node falls. The unit sources sit on vdd, so nothing on the bias swings with the tail.} -400 180 0 0 0.2 0.2 {}
T {Switching a bit on one side only (first cut) gave 3.4 mV from the 0.15 um switch capacitance alone, above the 2.5 mV LSB (doc/notes/sampler-trim-switch-cap.md). Switch width per unit is the same for every bit (0.075 um; bit 0 0.15/0.18), so each unit sees the same drop: monotonic at the carries (doc/notes/sampler-trim-carry.md).} -400 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MSp0 l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -380 330 0 0 {name=l123 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} -420 300 0 0 {name=l124 sig_type=std_logic lab=trb0}
C {devices/lab_pin.sym} -380 270 0 0 {name=l125 sig_type=std_logic lab=yp0}
C {devices/lab_pin.sym} -380 300 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {bit 0 switch, 0.15/0.18 um: longer, about the drop per unit of the others} -360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 400 0 0 {name=MUp0 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -380 430 0 0 {name=l127 sig_type=std_logic lab=yp0}
C {devices/lab_pin.sym} -420 400 0 0 {name=l128 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} -380 370 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 400 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {1 x unit (0.6/0.5): ~6 uA at Vsg 0.68 V, for a 3 mV LSB against the 6 um pair; L 0.5 for matching and a short triode channel} -360 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -70 300 0 0 {name=MSp1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -50 330 0 0 {name=l131 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} -90 300 0 0 {name=l132 sig_type=std_logic lab=trb1}
C {devices/lab_pin.sym} -50 270 0 0 {name=l133 sig_type=std_logic lab=yp1}
C {devices/lab_pin.sym} -50 300 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {bit 1 switch, 0.15/0.13 um} -30 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -70 400 0 0 {name=MUp1 l=0.5u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -50 430 0 0 {name=l135 sig_type=std_logic lab=yp1}
C {devices/lab_pin.sym} -90 400 0 0 {name=l136 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} -50 370 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -50 400 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {2 x unit} -30 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 300 0 0 {name=MSp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 280 330 0 0 {name=l139 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 240 300 0 0 {name=l140 sig_type=std_logic lab=trb2}
C {devices/lab_pin.sym} 280 270 0 0 {name=l141 sig_type=std_logic lab=yp2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {bit 2 switch, 0.3/0.13 um} 300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MUp2 l=0.5u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 280 430 0 0 {name=l143 sig_type=std_logic lab=yp2}
C {devices/lab_pin.sym} 240 400 0 0 {name=l144 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 280 370 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {4 x unit} 300 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 300 0 0 {name=MSp3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 610 330 0 0 {name=l147 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 570 300 0 0 {name=l148 sig_type=std_logic lab=trb3}
C {devices/lab_pin.sym} 610 270 0 0 {name=l149 sig_type=std_logic lab=yp3}
C {devices/lab_pin.sym} 610 300 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {bit 3 switch, 0.6/0.13 um} 630 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 400 0 0 {name=MUp3 l=0.5u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 610 430 0 0 {name=l151 sig_type=std_logic lab=yp3}
C {devices/lab_pin.sym} 570 400 0 0 {name=l152 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 610 370 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 610 400 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {8 x unit} 630 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 300 0 0 {name=MSp4 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.204p ps=3.76u pd=0.68u}
C {devices/lab_pin.sym} 940 330 0 0 {name=l155 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 900 300 0 0 {name=l156 sig_type=std_logic lab=trb4}
C {devices/lab_pin.sym} 940 270 0 0 {name=l157 sig_type=std_logic lab=yp4}
C {devices/lab_pin.sym} 940 300 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {bit 4 switch, 1.2/0.13 um} 960 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 400 0 0 {name=MUp4 l=0.5u w=0.6u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 940 430 0 0 {name=l159 sig_type=std_logic lab=yp4}
C {devices/lab_pin.sym} 900 400 0 0 {name=l160 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 940 370 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 400 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {16 x unit} 960 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 300 0 0 {name=MSp5 l=0.13u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.408p ps=4.44u pd=1.36u}
C {devices/lab_pin.sym} 1270 330 0 0 {name=l163 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l164 sig_type=std_logic lab=trb5}
C {devices/lab_pin.sym} 1270 270 0 0 {name=l165 sig_type=std_logic lab=yp5}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {bit 5 switch, 2.4/0.13 um} 1290 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 400 0 0 {name=MUp5 l=0.5u w=0.6u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1270 430 0 0 {name=l167 sig_type=std_logic lab=yp5}
C {devices/lab_pin.sym} 1230 400 0 0 {name=l168 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1270 370 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 400 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {32 x unit} 1290 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 560 0 0 {name=MSn0 l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -380 590 0 0 {name=l171 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} -420 560 0 0 {name=l172 sig_type=std_logic lab=trb0}
C {devices/lab_pin.sym} -380 530 0 0 {name=l173 sig_type=std_logic lab=yn0}
C {devices/lab_pin.sym} -380 560 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 660 0 0 {name=MUn0 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -380 690 0 0 {name=l175 sig_type=std_logic lab=yn0}
C {devices/lab_pin.sym} -420 660 0 0 {name=l176 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} -380 630 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 660 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -70 560 0 0 {name=MSn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -50 590 0 0 {name=l179 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} -90 560 0 0 {name=l180 sig_type=std_logic lab=trb1}
C {devices/lab_pin.sym} -50 530 0 0 {name=l181 sig_type=std_logic lab=yn1}
C {devices/lab_pin.sym} -50 560 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -70 660 0 0 {name=MUn1 l=0.5u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -50 690 0 0 {name=l183 sig_type=std_logic lab=yn1}
C {devices/lab_pin.sym} -90 660 0 0 {name=l184 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} -50 630 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -50 660 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 560 0 0 {name=MSn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 280 590 0 0 {name=l187 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 240 560 0 0 {name=l188 sig_type=std_logic lab=trb2}
C {devices/lab_pin.sym} 280 530 0 0 {name=l189 sig_type=std_logic lab=yn2}
C {devices/lab_pin.sym} 280 560 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=MUn2 l=0.5u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 280 690 0 0 {name=l191 sig_type=std_logic lab=yn2}
C {devices/lab_pin.sym} 240 660 0 0 {name=l192 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 280 630 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 660 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 560 0 0 {name=MSn3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 610 590 0 0 {name=l195 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 570 560 0 0 {name=l196 sig_type=std_logic lab=trb3}
C {devices/lab_pin.sym} 610 530 0 0 {name=l197 sig_type=std_logic lab=yn3}
C {devices/lab_pin.sym} 610 560 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 660 0 0 {name=MUn3 l=0.5u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 610 690 0 0 {name=l199 sig_type=std_logic lab=yn3}
C {devices/lab_pin.sym} 570 660 0 0 {name=l200 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 610 630 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 610 660 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 560 0 0 {name=MSn4 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.204p ps=3.76u pd=0.68u}
C {devices/lab_pin.sym} 940 590 0 0 {name=l203 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 900 560 0 0 {name=l204 sig_type=std_logic lab=trb4}
C {devices/lab_pin.sym} 940 530 0 0 {name=l205 sig_type=std_logic lab=yn4}
C {devices/lab_pin.sym} 940 560 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 660 0 0 {name=MUn4 l=0.5u w=0.6u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 940 690 0 0 {name=l207 sig_type=std_logic lab=yn4}
C {devices/lab_pin.sym} 900 660 0 0 {name=l208 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 940 630 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 660 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 560 0 0 {name=MSn5 l=0.13u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.408p ps=4.44u pd=1.36u}
C {devices/lab_pin.sym} 1270 590 0 0 {name=l211 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 1230 560 0 0 {name=l212 sig_type=std_logic lab=trb5}
C {devices/lab_pin.sym} 1270 530 0 0 {name=l213 sig_type=std_logic lab=yn5}
C {devices/lab_pin.sym} 1270 560 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 660 0 0 {name=MUn5 l=0.5u w=0.6u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1270 690 0 0 {name=l215 sig_type=std_logic lab=yn5}
C {devices/lab_pin.sym} 1230 660 0 0 {name=l216 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 660 0 0 {name=l218 sig_type=std_logic lab=vdd}
T {Bit inverters drive the switch gates of both sides (trb_k = NOT tr_k, low = closed); PMOS 0.3 um, x2 and x4 for bits 4 and 5, to hold an open gate against the dip/din swing coupled through the switches.} -400 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 900 0 0 {name=MT0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -80 930 0 0 {name=l219 sig_type=std_logic lab=trb0}
C {devices/lab_pin.sym} -120 900 0 0 {name=l220 sig_type=std_logic lab=tr0}
C {devices/lab_pin.sym} -80 870 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 900 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {bit inverters} -60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1000 0 0 {name=MT0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -80 970 0 0 {name=l223 sig_type=std_logic lab=trb0}
C {devices/lab_pin.sym} -120 1000 0 0 {name=l224 sig_type=std_logic lab=tr0}
C {devices/lab_pin.sym} -80 1030 0 0 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 900 0 0 {name=MT1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 170 930 0 0 {name=l227 sig_type=std_logic lab=trb1}
C {devices/lab_pin.sym} 130 900 0 0 {name=l228 sig_type=std_logic lab=tr1}
C {devices/lab_pin.sym} 170 870 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 900 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1000 0 0 {name=MT1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 170 970 0 0 {name=l231 sig_type=std_logic lab=trb1}
C {devices/lab_pin.sym} 130 1000 0 0 {name=l232 sig_type=std_logic lab=tr1}
C {devices/lab_pin.sym} 170 1030 0 0 {name=l233 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 1000 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MT2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 420 930 0 0 {name=l235 sig_type=std_logic lab=trb2}
C {devices/lab_pin.sym} 380 900 0 0 {name=l236 sig_type=std_logic lab=tr2}
C {devices/lab_pin.sym} 420 870 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 900 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MT2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 420 970 0 0 {name=l239 sig_type=std_logic lab=trb2}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l240 sig_type=std_logic lab=tr2}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l241 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 900 0 0 {name=MT3p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 670 930 0 0 {name=l243 sig_type=std_logic lab=trb3}
C {devices/lab_pin.sym} 630 900 0 0 {name=l244 sig_type=std_logic lab=tr3}
C {devices/lab_pin.sym} 670 870 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 670 900 0 0 {name=l246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 1000 0 0 {name=MT3n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 670 970 0 0 {name=l247 sig_type=std_logic lab=trb3}
C {devices/lab_pin.sym} 630 1000 0 0 {name=l248 sig_type=std_logic lab=tr3}
C {devices/lab_pin.sym} 670 1030 0 0 {name=l249 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 1000 0 0 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MT4p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 920 930 0 0 {name=l251 sig_type=std_logic lab=trb4}
C {devices/lab_pin.sym} 880 900 0 0 {name=l252 sig_type=std_logic lab=tr4}
C {devices/lab_pin.sym} 920 870 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 900 0 0 {name=l254 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MT4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 970 0 0 {name=l255 sig_type=std_logic lab=trb4}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l256 sig_type=std_logic lab=tr4}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l257 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l258 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 900 0 0 {name=MT5p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 1170 930 0 0 {name=l259 sig_type=std_logic lab=trb5}
C {devices/lab_pin.sym} 1130 900 0 0 {name=l260 sig_type=std_logic lab=tr5}
C {devices/lab_pin.sym} 1170 870 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1170 900 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1000 0 0 {name=MT5n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1170 970 0 0 {name=l263 sig_type=std_logic lab=trb5}
C {devices/lab_pin.sym} 1130 1000 0 0 {name=l264 sig_type=std_logic lab=tr5}
C {devices/lab_pin.sym} 1170 1030 0 0 {name=l265 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 1000 0 0 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 900 0 0 {name=MV1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -380 930 0 0 {name=l267 sig_type=std_logic lab=s6b}
C {devices/lab_pin.sym} -420 900 0 0 {name=l268 sig_type=std_logic lab=tr6}
C {devices/lab_pin.sym} -380 870 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 900 0 0 {name=l270 sig_type=std_logic lab=vdd}
T {sign inverter} -360 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1000 0 0 {name=MV2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -380 970 0 0 {name=l271 sig_type=std_logic lab=s6b}
C {devices/lab_pin.sym} -420 1000 0 0 {name=l272 sig_type=std_logic lab=tr6}
C {devices/lab_pin.sym} -380 1030 0 0 {name=l273 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 1000 0 0 {name=l274 sig_type=std_logic lab=vss}
T {Sign: a transmission gate from vbp and a pull-up to vdd per side (static; settled long before use).} -400 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1150 0 0 {name=MXpn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -380 1120 0 0 {name=l275 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -420 1150 0 0 {name=l276 sig_type=std_logic lab=s6b}
C {devices/lab_pin.sym} -380 1180 0 0 {name=l277 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} -380 1150 0 0 {name=l278 sig_type=std_logic lab=vss}
T {TG vbp -> vgp} -360 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1150 0 0 {name=MXpp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -180 1180 0 0 {name=l279 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} -220 1150 0 0 {name=l280 sig_type=std_logic lab=tr6}
C {devices/lab_pin.sym} -180 1120 0 0 {name=l281 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -180 1150 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1150 0 0 {name=MXpu l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l283 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l284 sig_type=std_logic lab=s6b}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l286 sig_type=std_logic lab=vdd}
T {vgp to vdd (off) for tr6 = 1} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1150 0 0 {name=MXnn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 320 1120 0 0 {name=l287 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l288 sig_type=std_logic lab=tr6}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l289 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l290 sig_type=std_logic lab=vss}
T {TG vbp -> vgn} 340 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1150 0 0 {name=MXnp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 520 1180 0 0 {name=l291 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 480 1150 0 0 {name=l292 sig_type=std_logic lab=s6b}
C {devices/lab_pin.sym} 520 1120 0 0 {name=l293 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 520 1150 0 0 {name=l294 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1150 0 0 {name=MXnu l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 720 1180 0 0 {name=l295 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 680 1150 0 0 {name=l296 sig_type=std_logic lab=tr6}
C {devices/lab_pin.sym} 720 1120 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1150 0 0 {name=l298 sig_type=std_logic lab=vdd}
T {vgn to vdd (off) for tr6 = 0} 740 1130 0 0 0.2 0.2 {}
T {Bias: PMOS diode of md units from vdd, rppd R_B to vss: I_b = (vdd - Vsg) / R_B, unit current I_b / md (about 6 uA: LSB ~3.0 mV at tt, 2.6 mV at slow); 14 uW. cap_cmim from vbp and from each unit gate net to vdd.} 500 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1740 0 0 {name=MBD l=0.5u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l299 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 580 1740 0 0 {name=l300 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 1710 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1740 0 0 {name=l302 sig_type=std_logic lab=vdd}
T {bias diode (2 units, the same 0.6/0.5 device)} 640 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1800 0 0 {name=RB w=0.5u l=90u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l303 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l304 sig_type=std_logic lab=vss}
T {R_B ~47 kohm: I_b ~11 uA, Vsg ~0.68 V at tt} 930 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1800 0 0 {name=CB w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1300 1770 0 0 {name=l305 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1300 1830 0 0 {name=l306 sig_type=std_logic lab=vdd}
T {150 fF} 1330 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=CGP w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l307 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l308 sig_type=std_logic lab=vdd}
T {vgp holds Vsg while the y nodes swing: their Cgd kick comes back at reset; what leaks through the gate in between is cut by the cap squared} 1630 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2000 0 0 {name=CGN w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1600 1970 0 0 {name=l309 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1600 2030 0 0 {name=l310 sig_type=std_logic lab=vdd}
