v {xschem version=3.4.5 file_version=1.2
* ================================================================================================
* bias.sch: CTLE tail bias, replica half-stage and its OTA
* ================================================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -400 0 0 {name=p1 lab=vbn}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=pd}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
T {bias: replica half-stage; tail = V_REF / R_B, V_REF = vdd / 3 across R_B, so the stages' R_L drop is vdd / 3 at every corner} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {pd high cuts divider and OTA bias; wide: 3 mV drop at 10 uA} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RD1 w=0.5u l=50.33u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l9 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 300 30 0 0 {name=l10 sig_type=std_logic lab=tap2}
T {26 k: tap2 = 0.783 vdd = a stage gate CM (2/3 vdd lifted by 0.35 (vdd - vin))} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RD2 w=0.5u l=26.98u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 sig_type=std_logic lab=tap1}
T {14 k} 620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RD3 w=0.5u l=156.50u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {80.5 k: tap1 = 0.666 vdd = output CM target, 0.8 V at 1.2 V, centred in 0.75-0.85 V over 1.14-1.26 V; 10 uA} 920 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RB1 w=1u l=10u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 330 0 0 {name=l16 sig_type=std_logic lab=rbm}
T {R_B = 2 series units (w 1 l 10) = 12 x R_L: same width and kind} 20 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RB2 w=1u l=10u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l17 sig_type=std_logic lab=rbm}
C {devices/lab_pin.sym} 300 330 0 0 {name=l18 sig_type=std_logic lab=y}
T {second unit} 320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MX l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} 620 270 0 0 {name=l19 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 580 300 0 0 {name=l20 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 620 330 0 0 {name=l21 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 620 300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {one unit of the stage input (1/12): sets the tail replica Vds to the stage's} 640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 920 270 0 0 {name=l23 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 880 300 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 330 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {tail unit: each stage tail is 12 of these, so I/2 = 12 x 75 uA = 0.9 mA} 940 280 0 0 0.2 0.2 {}
T {OTA: NMOS followers shift y and tap1 down by a Vgs into a PMOS pair, so the pair stays saturated from the lowest vbn (ff, 125 C) to the highest (ss, 125 C, 1.14 V); doc/notes/ctle-bias-hot-low-supply.md} -400 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MF1 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 20 570 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 630 0 0 {name=l63 sig_type=std_logic lab=ys}
C {devices/lab_pin.sym} 20 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {follower on y: W 5 L 4 for matching; its Vgs splits vdd - vbn between tail and pair} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MF2 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 320 570 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l66 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 320 630 0 0 {name=l67 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 320 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {follower on tap1, as MF1} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MFS1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 620 570 0 0 {name=l69 sig_type=std_logic lab=ys}
C {devices/lab_pin.sym} 580 600 0 0 {name=l70 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 630 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {follower sink 5 uA; L 4: low gm/I, so its mismatch moves the shift little} 640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MFS2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 920 570 0 0 {name=l73 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 880 600 0 0 {name=l74 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 920 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {follower sink 5 uA} 940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MI1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 20 930 0 0 {name=l77 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} -20 900 0 0 {name=l78 sig_type=std_logic lab=ys}
C {devices/lab_pin.sym} 20 870 0 0 {name=l79 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 20 900 0 0 {name=l80 sig_type=std_logic lab=cs}
T {pair, y side into the mirror diode; W 8 L 2: weak inversion for gm, own well at cs for headroom} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MI2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 320 930 0 0 {name=l81 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 900 0 0 {name=l82 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 320 870 0 0 {name=l83 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 320 900 0 0 {name=l84 sig_type=std_logic lab=cs}
T {pair, tap1 side into vbn: vbn rises when y is above tap1} 340 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MM1 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 870 0 0 {name=l85 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 580 900 0 0 {name=l86 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 620 930 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l88 sig_type=std_logic lab=vss}
T {mirror diode W 2 L 5: od sits near vbn at every corner, so the OTA balances close to its operating point} 640 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MM2 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 870 0 0 {name=l89 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 880 900 0 0 {name=l90 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 920 930 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 900 0 0 {name=l92 sig_type=std_logic lab=vss}
T {mirror output; L 5 for gain and matching, with its pole at od near 40 MHz} 940 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPT l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l93 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {OTA tail 10 uA; W 16: saturated with 50 mV to spare at ss, 125 C, 1.14 V} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MPB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l97 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l98 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {tail mirror diode, 5 uA} 340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNB l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l101 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l102 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {5 uA from nb into MPB} 640 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MNR l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l105 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l106 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {reference diode: the OTA bias does not depend on vbn, so no zero-current state (start-up)} 940 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RNB w=0.5u l=136u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l109 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l110 sig_type=std_logic lab=nb}
T {70 k: about 10 uA} 1220 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l111 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l112 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l114 sig_type=std_logic lab=vss}
T {pd: tails off} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MNPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l115 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l116 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l118 sig_type=std_logic lab=vss}
T {pd: OTA and followers off} 340 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=CC w=22.36u l=22.36u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l119 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l120 sig_type=std_logic lab=vss}
T {0.75 pF: dominant pole of the loop at vbn with the tails' gates; 60 degrees or more of phase margin} 620 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=CWvsw model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l121 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l122 sig_type=std_logic lab=vss}
T {wire} 1520 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1800 0 0 {name=CWtap1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1700 1770 0 0 {name=l123 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1700 1830 0 0 {name=l124 sig_type=std_logic lab=vss}
T {wire} 1720 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1800 0 0 {name=CWtap2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1900 1770 0 0 {name=l125 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1900 1830 0 0 {name=l126 sig_type=std_logic lab=vss}
T {wire} 1920 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1800 0 0 {name=CWrbm model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l127 sig_type=std_logic lab=rbm}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l128 sig_type=std_logic lab=vss}
T {wire} 2120 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 1800 0 0 {name=CWy model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2300 1770 0 0 {name=l129 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2300 1830 0 0 {name=l130 sig_type=std_logic lab=vss}
T {wire} 2320 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=CWz model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l131 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l132 sig_type=std_logic lab=vss}
T {wire} 1520 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 2000 0 0 {name=CWys model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 1970 0 0 {name=l133 sig_type=std_logic lab=ys}
C {devices/lab_pin.sym} 1700 2030 0 0 {name=l134 sig_type=std_logic lab=vss}
T {wire} 1720 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 2000 0 0 {name=CWts model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1900 1970 0 0 {name=l135 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 1900 2030 0 0 {name=l136 sig_type=std_logic lab=vss}
T {wire} 1920 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2000 0 0 {name=CWcs model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1970 0 0 {name=l137 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 2100 2030 0 0 {name=l138 sig_type=std_logic lab=vss}
T {wire} 2120 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 2000 0 0 {name=CWod model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2300 1970 0 0 {name=l139 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 2300 2030 0 0 {name=l140 sig_type=std_logic lab=vss}
T {wire} 2320 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2200 0 0 {name=CWpb model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 2170 0 0 {name=l141 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1500 2230 0 0 {name=l142 sig_type=std_logic lab=vss}
T {wire} 1520 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 2200 0 0 {name=CWnb model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1700 2170 0 0 {name=l143 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1700 2230 0 0 {name=l144 sig_type=std_logic lab=vss}
T {wire} 1720 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 2200 0 0 {name=CWvbn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1900 2170 0 0 {name=l145 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1900 2230 0 0 {name=l146 sig_type=std_logic lab=vss}
T {wire} 1920 2190 0 0 0.2 0.2 {}
