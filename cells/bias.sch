v {xschem version=3.4.5 file_version=1.2}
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
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RD3 w=0.5u l=155.43u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {80 k: tap1 = 2/3 vdd = output CM target (0.8 V at 1.2 V); 10 uA} 920 -10 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MO1 l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 20 570 0 0 {name=l27 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} -20 600 0 0 {name=l28 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 630 0 0 {name=l29 sig_type=std_logic lab=os}
C {devices/lab_pin.sym} 20 600 0 0 {name=l30 sig_type=std_logic lab=vss}
T {OTA input on the diode side: vbn rises when y is above tap1} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MO2 l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 320 570 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 600 0 0 {name=l32 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 320 630 0 0 {name=l33 sig_type=std_logic lab=os}
C {devices/lab_pin.sym} 320 600 0 0 {name=l34 sig_type=std_logic lab=vss}
T {OTA input, output side; W 1.5 L 2: Vgs about 0.5 V keeps os low so MO2 stays saturated at vbn 0.5 V} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP1 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 620 630 0 0 {name=l35 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 580 600 0 0 {name=l36 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 620 570 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {mirror load W 3 L 2: od sits near vbn, so the OTA balances close to its operating point} 640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MP2 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 920 630 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 880 600 0 0 {name=l40 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 920 570 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {mirror load} 940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MO3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 870 0 0 {name=l43 sig_type=std_logic lab=os}
C {devices/lab_pin.sym} -20 900 0 0 {name=l44 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l46 sig_type=std_logic lab=vss}
T {OTA tail 10 uA} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MO4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 870 0 0 {name=l47 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 280 900 0 0 {name=l48 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 930 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 900 0 0 {name=l50 sig_type=std_logic lab=vss}
T {diode: the OTA bias does not depend on vbn, so no zero-current state (start-up)} 340 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=RNB w=0.5u l=136u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 600 870 0 0 {name=l51 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 600 930 0 0 {name=l52 sig_type=std_logic lab=nb}
T {70 k: about 10 uA} 620 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MNPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 920 870 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 880 900 0 0 {name=l54 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 930 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 900 0 0 {name=l56 sig_type=std_logic lab=vss}
T {pd: tails off} 940 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MNPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l57 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l58 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l60 sig_type=std_logic lab=vss}
T {pd: OTA off} 1240 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CC w=18.26u l=18.26u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l61 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l62 sig_type=std_logic lab=vss}
T {0.5 pF: dominant pole of the loop at vbn, filters vbn} 1220 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=CWvsw model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l63 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l64 sig_type=std_logic lab=vss}
T {wire} 1520 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1200 0 0 {name=CWtap1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l65 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l66 sig_type=std_logic lab=vss}
T {wire} 1720 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1200 0 0 {name=CWtap2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1900 1170 0 0 {name=l67 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1900 1230 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wire} 1920 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=CWrbm model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l69 sig_type=std_logic lab=rbm}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire} 2120 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 1200 0 0 {name=CWy model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2300 1170 0 0 {name=l71 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2300 1230 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire} 2320 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=CWz model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l73 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire} 1520 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1400 0 0 {name=CWod model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 1370 0 0 {name=l75 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 1700 1430 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wire} 1720 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1400 0 0 {name=CWos model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1900 1370 0 0 {name=l77 sig_type=std_logic lab=os}
C {devices/lab_pin.sym} 1900 1430 0 0 {name=l78 sig_type=std_logic lab=vss}
T {wire} 1920 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1400 0 0 {name=CWnb model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=l79 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2100 1430 0 0 {name=l80 sig_type=std_logic lab=vss}
T {wire} 2120 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 1400 0 0 {name=CWvbn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2300 1370 0 0 {name=l81 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2300 1430 0 0 {name=l82 sig_type=std_logic lab=vss}
T {wire} 2320 1390 0 0 0.2 0.2 {}
