v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p_inp lab=inp}
C {devices/iopin.sym} -400 60 0 0 {name=p_inn lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p_outp lab=outp}
C {devices/iopin.sym} -400 100 0 0 {name=p_outn lab=outn}
C {devices/iopin.sym} -400 120 0 0 {name=p_vcm lab=vcm}
C {devices/iopin.sym} -400 140 0 0 {name=p_f[4] lab=f[4]}
C {devices/iopin.sym} -400 160 0 0 {name=p_f[3] lab=f[3]}
C {devices/iopin.sym} -400 180 0 0 {name=p_f[2] lab=f[2]}
C {devices/iopin.sym} -400 200 0 0 {name=p_f[1] lab=f[1]}
C {devices/iopin.sym} -400 220 0 0 {name=p_f[0] lab=f[0]}
C {devices/iopin.sym} -400 240 0 0 {name=p_q[3] lab=q[3]}
C {devices/iopin.sym} -400 260 0 0 {name=p_q[2] lab=q[2]}
C {devices/iopin.sym} -400 280 0 0 {name=p_q[1] lab=q[1]}
C {devices/iopin.sym} -400 300 0 0 {name=p_q[0] lab=q[0]}
T {Gyrator-C band-pass filter} -400 -80 0 0 0.4 0.4 {}
T {Written by xschem/draw.tcl from sizing/bandpass.sizes; run 'make schematic'.} -400 -50 0 0 0.2 0.2 {}
C {bp_reference.sym} 0 0 0 0 {name=xreference}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 10 0 0 {name=l3 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l4 sig_type=std_logic lab=gatex}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l5 sig_type=std_logic lab=gatec}
C {devices/lab_pin.sym} 80 10 0 1 {name=l6 sig_type=std_logic lab=vcm}
C {bp_core.sym} 0 200 0 0 {name=xcore}
C {devices/lab_pin.sym} -80 120 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 140 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 160 0 0 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -80 180 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -80 200 0 0 {name=l11 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -80 220 0 0 {name=l12 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -80 240 0 0 {name=l13 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -80 260 0 0 {name=l14 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 80 120 0 1 {name=l15 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 80 140 0 1 {name=l16 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 80 160 0 1 {name=l17 sig_type=std_logic lab=tin}
C {devices/lab_pin.sym} 80 180 0 1 {name=l18 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 80 200 0 1 {name=l19 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 80 220 0 1 {name=l20 sig_type=std_logic lab=pga}
C {devices/lab_pin.sym} 80 240 0 1 {name=l21 sig_type=std_logic lab=pgb}
C {bp_tail_loop1.sym} 0 600 0 0 {name=xtail1}
C {devices/lab_pin.sym} -80 560 0 0 {name=l22 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -80 580 0 0 {name=l23 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -80 600 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 620 0 0 {name=l25 sig_type=std_logic lab=f[4]}
C {devices/lab_pin.sym} 80 560 0 1 {name=l26 sig_type=std_logic lab=f[3]}
C {devices/lab_pin.sym} 80 580 0 1 {name=l27 sig_type=std_logic lab=f[2]}
C {devices/lab_pin.sym} 80 600 0 1 {name=l28 sig_type=std_logic lab=f[1]}
C {devices/lab_pin.sym} 80 620 0 1 {name=l29 sig_type=std_logic lab=f[0]}
C {bp_tail_loop2.sym} 0 800 0 0 {name=xtail2}
C {devices/lab_pin.sym} -80 760 0 0 {name=l30 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -80 780 0 0 {name=l31 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -80 800 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 820 0 0 {name=l33 sig_type=std_logic lab=f[4]}
C {devices/lab_pin.sym} 80 760 0 1 {name=l34 sig_type=std_logic lab=f[3]}
C {devices/lab_pin.sym} 80 780 0 1 {name=l35 sig_type=std_logic lab=f[2]}
C {devices/lab_pin.sym} 80 800 0 1 {name=l36 sig_type=std_logic lab=f[1]}
C {devices/lab_pin.sym} 80 820 0 1 {name=l37 sig_type=std_logic lab=f[0]}
C {bp_tail_input.sym} 0 1000 0 0 {name=xtailin}
C {devices/lab_pin.sym} -80 960 0 0 {name=l38 sig_type=std_logic lab=tin}
C {devices/lab_pin.sym} -80 980 0 0 {name=l39 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 1020 0 0 {name=l41 sig_type=std_logic lab=f[4]}
C {devices/lab_pin.sym} 80 960 0 1 {name=l42 sig_type=std_logic lab=f[3]}
C {devices/lab_pin.sym} 80 980 0 1 {name=l43 sig_type=std_logic lab=f[2]}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l44 sig_type=std_logic lab=f[1]}
C {devices/lab_pin.sym} 80 1020 0 1 {name=l45 sig_type=std_logic lab=f[0]}
C {bp_tail_loss.sym} 0 1200 0 0 {name=xtailloss}
C {devices/lab_pin.sym} -80 1160 0 0 {name=l46 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} -80 1180 0 0 {name=l47 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -80 1200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 1220 0 0 {name=l49 sig_type=std_logic lab=f[4]}
C {devices/lab_pin.sym} 80 1160 0 1 {name=l50 sig_type=std_logic lab=f[3]}
C {devices/lab_pin.sym} 80 1180 0 1 {name=l51 sig_type=std_logic lab=f[2]}
C {devices/lab_pin.sym} 80 1200 0 1 {name=l52 sig_type=std_logic lab=f[1]}
C {devices/lab_pin.sym} 80 1220 0 1 {name=l53 sig_type=std_logic lab=f[0]}
C {bp_tail_negative.sym} 0 1400 0 0 {name=xtailx}
C {devices/lab_pin.sym} -80 1340 0 0 {name=l54 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} -80 1360 0 0 {name=l55 sig_type=std_logic lab=gatex}
C {devices/lab_pin.sym} -80 1380 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 1400 0 0 {name=l57 sig_type=std_logic lab=f[4]}
C {devices/lab_pin.sym} -80 1420 0 0 {name=l58 sig_type=std_logic lab=f[3]}
C {devices/lab_pin.sym} -80 1440 0 0 {name=l59 sig_type=std_logic lab=f[2]}
C {devices/lab_pin.sym} 80 1340 0 1 {name=l60 sig_type=std_logic lab=f[1]}
C {devices/lab_pin.sym} 80 1360 0 1 {name=l61 sig_type=std_logic lab=f[0]}
C {devices/lab_pin.sym} 80 1380 0 1 {name=l62 sig_type=std_logic lab=q[3]}
C {devices/lab_pin.sym} 80 1400 0 1 {name=l63 sig_type=std_logic lab=q[2]}
C {devices/lab_pin.sym} 80 1420 0 1 {name=l64 sig_type=std_logic lab=q[1]}
C {devices/lab_pin.sym} 80 1440 0 1 {name=l65 sig_type=std_logic lab=q[0]}
C {bp_cmfb_a.sym} 0 1600 0 0 {name=xcma}
C {devices/lab_pin.sym} -80 1560 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 1580 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 1600 0 0 {name=l68 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -80 1620 0 0 {name=l69 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 80 1560 0 1 {name=l70 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 80 1580 0 1 {name=l71 sig_type=std_logic lab=pga}
C {devices/lab_pin.sym} 80 1600 0 1 {name=l72 sig_type=std_logic lab=cap}
C {devices/lab_pin.sym} 80 1620 0 1 {name=l73 sig_type=std_logic lab=can}
C {bp_cmfb_b.sym} 0 1800 0 0 {name=xcmb}
C {devices/lab_pin.sym} -80 1760 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 1780 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 1800 0 0 {name=l76 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -80 1820 0 0 {name=l77 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 80 1760 0 1 {name=l78 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 80 1780 0 1 {name=l79 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 80 1800 0 1 {name=l80 sig_type=std_logic lab=cbp}
C {devices/lab_pin.sym} 80 1820 0 1 {name=l81 sig_type=std_logic lab=cbn}
C {bp_tail_cm.sym} 0 2000 0 0 {name=xtailcap}
C {devices/lab_pin.sym} -80 1960 0 0 {name=l82 sig_type=std_logic lab=cap}
C {devices/lab_pin.sym} -80 1980 0 0 {name=l83 sig_type=std_logic lab=gatec}
C {devices/lab_pin.sym} -80 2000 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 2020 0 0 {name=l85 sig_type=std_logic lab=f[4]}
C {devices/lab_pin.sym} 80 1960 0 1 {name=l86 sig_type=std_logic lab=f[3]}
C {devices/lab_pin.sym} 80 1980 0 1 {name=l87 sig_type=std_logic lab=f[2]}
C {devices/lab_pin.sym} 80 2000 0 1 {name=l88 sig_type=std_logic lab=f[1]}
C {devices/lab_pin.sym} 80 2020 0 1 {name=l89 sig_type=std_logic lab=f[0]}
C {bp_tail_cm.sym} 0 2200 0 0 {name=xtailcan}
C {devices/lab_pin.sym} -80 2160 0 0 {name=l90 sig_type=std_logic lab=can}
C {devices/lab_pin.sym} -80 2180 0 0 {name=l91 sig_type=std_logic lab=gatec}
C {devices/lab_pin.sym} -80 2200 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 2220 0 0 {name=l93 sig_type=std_logic lab=f[4]}
C {devices/lab_pin.sym} 80 2160 0 1 {name=l94 sig_type=std_logic lab=f[3]}
C {devices/lab_pin.sym} 80 2180 0 1 {name=l95 sig_type=std_logic lab=f[2]}
C {devices/lab_pin.sym} 80 2200 0 1 {name=l96 sig_type=std_logic lab=f[1]}
C {devices/lab_pin.sym} 80 2220 0 1 {name=l97 sig_type=std_logic lab=f[0]}
C {bp_tail_cm.sym} 0 2400 0 0 {name=xtailcbp}
C {devices/lab_pin.sym} -80 2360 0 0 {name=l98 sig_type=std_logic lab=cbp}
C {devices/lab_pin.sym} -80 2380 0 0 {name=l99 sig_type=std_logic lab=gatec}
C {devices/lab_pin.sym} -80 2400 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 2420 0 0 {name=l101 sig_type=std_logic lab=f[4]}
C {devices/lab_pin.sym} 80 2360 0 1 {name=l102 sig_type=std_logic lab=f[3]}
C {devices/lab_pin.sym} 80 2380 0 1 {name=l103 sig_type=std_logic lab=f[2]}
C {devices/lab_pin.sym} 80 2400 0 1 {name=l104 sig_type=std_logic lab=f[1]}
C {devices/lab_pin.sym} 80 2420 0 1 {name=l105 sig_type=std_logic lab=f[0]}
C {bp_tail_cm.sym} 0 2600 0 0 {name=xtailcbn}
C {devices/lab_pin.sym} -80 2560 0 0 {name=l106 sig_type=std_logic lab=cbn}
C {devices/lab_pin.sym} -80 2580 0 0 {name=l107 sig_type=std_logic lab=gatec}
C {devices/lab_pin.sym} -80 2600 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 2620 0 0 {name=l109 sig_type=std_logic lab=f[4]}
C {devices/lab_pin.sym} 80 2560 0 1 {name=l110 sig_type=std_logic lab=f[3]}
C {devices/lab_pin.sym} 80 2580 0 1 {name=l111 sig_type=std_logic lab=f[2]}
C {devices/lab_pin.sym} 80 2600 0 1 {name=l112 sig_type=std_logic lab=f[1]}
C {devices/lab_pin.sym} 80 2620 0 1 {name=l113 sig_type=std_logic lab=f[0]}
C {bp_follower.sym} 0 2800 0 0 {name=xoutp}
C {devices/lab_pin.sym} -80 2770 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 2790 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 2810 0 0 {name=l116 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 80 2770 0 1 {name=l117 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 80 2790 0 1 {name=l118 sig_type=std_logic lab=gatec}
C {bp_follower.sym} 0 3000 0 0 {name=xoutn}
C {devices/lab_pin.sym} -80 2970 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 2990 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 3010 0 0 {name=l121 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 80 2970 0 1 {name=l122 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 80 2990 0 1 {name=l123 sig_type=std_logic lab=gatec}
