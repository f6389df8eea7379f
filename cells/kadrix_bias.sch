v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=en}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=ibias}
C {opin.sym} 0 -180 0 0 {name=p5 lab=vb}
C {opin.sym} 0 -150 0 0 {name=p6 lab=nbias}
C {opin.sym} 0 -120 0 0 {name=p7 lab=run}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* input diode, long L so the 1:1 mirror tracks in weak inversion}
C {lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* copy the bench current 1:1 into the vb leg}
C {lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=mirror_vb}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* enable switch, drops well under 1 mV at 5 nA}
C {lab_pin.sym} 320 180 0 1 {name=l9 sig_type=std_logic lab=vb}
C {lab_pin.sym} 280 150 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 120 0 1 {name=l11 sig_type=std_logic lab=mirror_vb}
C {lab_pin.sym} 320 150 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M4 l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* vb diode, sets vb about 0.33 V at 0 C and 0.28 V at 70 C (typical), below the ring threshold}
C {lab_pin.sym} 320 330 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 270 0 1 {name=l15 sig_type=std_logic lab=vb}
C {lab_pin.sym} 320 300 0 1 {name=l16 sig_type=std_logic lab=vb}
C {sg13g2_pr/cap_cmim.sym} 450 300 0 0 {name=C1 w=25.8e-6 l=25.8e-6 m=1 model=cap_cmim spiceprefix=X
* 1 pF holds vb against the regulator inputs}
C {lab_pin.sym} 450 270 0 0 {name=l17 sig_type=std_logic lab=vb}
C {lab_pin.sym} 450 330 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* discharge vb while disabled; minimum L has the highest threshold, so the hot leakage stays well below the 5 nA leg}
C {lab_pin.sym} 320 420 0 1 {name=l19 sig_type=std_logic lab=vb}
C {lab_pin.sym} 280 450 0 0 {name=l20 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 480 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 450 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* copy the bench current 1:1 into the nbias leg}
C {lab_pin.sym} 620 30 0 1 {name=l23 sig_type=std_logic lab=mirror_nbias}
C {lab_pin.sym} 580 0 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* enable switch}
C {lab_pin.sym} 620 180 0 1 {name=l27 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 580 150 0 0 {name=l28 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 620 120 0 1 {name=l29 sig_type=std_logic lab=mirror_nbias}
C {lab_pin.sym} 620 150 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* same W/L as the regulator OTA tails, which copy 5 nA from here}
C {lab_pin.sym} 620 270 0 1 {name=l31 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 580 300 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 330 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* hold nbias at vss while disabled; minimum L keeps the hot leakage low}
C {lab_pin.sym} 620 420 0 1 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 580 450 0 0 {name=l36 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 620 480 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 0 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* en inverter}
C {lab_pin.sym} 870 30 0 1 {name=l39 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 830 0 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 870 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 870 0 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 150 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* en inverter}
C {lab_pin.sym} 870 120 0 1 {name=l43 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 830 150 0 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 870 180 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 150 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M12 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* timer charge, about 1.3 nA; W 0.5 um and L 8 um keep it within 25 % of a quarter of the bench current at every corner}
C {lab_pin.sym} 1120 -30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l48 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 30 0 1 {name=l49 sig_type=std_logic lab=timer_mirror}
C {lab_pin.sym} 1120 0 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 150 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* enable switch, as in the bias legs}
C {lab_pin.sym} 1120 120 0 1 {name=l51 sig_type=std_logic lab=timer_mirror}
C {lab_pin.sym} 1080 150 0 0 {name=l52 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1120 180 0 1 {name=l53 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1120 150 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1250 300 0 0 {name=C2 w=18e-6 l=18e-6 m=1 model=cap_cmim spiceprefix=X
* 0.49 pF at 1.3 nA releases the rings 176 us after en at ss, when va is within 5 % of final}
C {lab_pin.sym} 1250 270 0 0 {name=l55 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1250 330 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* clear the timer at once while en is low; it outdrives the feedback PMOS tenfold}
C {lab_pin.sym} 1120 420 0 1 {name=l57 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1080 450 0 0 {name=l58 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1120 480 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 450 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M15 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* threshold inverter; L 2 um limits its current while the timer ramps through it}
C {lab_pin.sym} 1420 -30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l62 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1420 30 0 1 {name=l63 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} 1420 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=M16 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* threshold inverter, as its PMOS}
C {lab_pin.sym} 1420 120 0 1 {name=l65 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} 1380 150 0 0 {name=l66 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1420 180 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M17 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* snap the timer to vdd once the inverter tips, so no static current is left}
C {lab_pin.sym} 1420 270 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 300 0 0 {name=l70 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} 1420 330 0 1 {name=l71 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1420 300 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 0 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* run driver for both rings, as the en inverter}
C {lab_pin.sym} 1670 -30 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1630 0 0 0 {name=l74 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} 1670 30 0 1 {name=l75 sig_type=std_logic lab=run}
C {lab_pin.sym} 1670 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 150 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* run driver}
C {lab_pin.sym} 1670 120 0 1 {name=l77 sig_type=std_logic lab=run}
C {lab_pin.sym} 1630 150 0 0 {name=l78 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} 1670 180 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 150 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 500 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X
* estimated wire load of the timer node}
C {lab_pin.sym} 1250 470 0 0 {name=l81 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1250 530 0 0 {name=l82 sig_type=std_logic lab=vss}
