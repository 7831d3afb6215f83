v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference mismatch testbench} -400 -80 0 0 0.4 0.4 {}
C {bp_reference.sym} 0 0 0 0 {name=xreference1}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 10 0 0 {name=l3 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l4 sig_type=std_logic lab=gatex1}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l5 sig_type=std_logic lab=gatec1}
C {devices/lab_pin.sym} 80 10 0 1 {name=l6 sig_type=std_logic lab=vcm1}
C {bp_tail_loop1.sym} 0 200 0 0 {name=xtail1}
C {devices/lab_pin.sym} -80 160 0 0 {name=l7 sig_type=std_logic lab=drain1}
C {devices/lab_pin.sym} -80 180 0 0 {name=l8 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} -80 200 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 220 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 160 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 180 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 200 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 220 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 400 0 0 {name=xreference2}
C {devices/lab_pin.sym} -80 370 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 390 0 0 {name=l16 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 410 0 0 {name=l17 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 80 370 0 1 {name=l18 sig_type=std_logic lab=gatex2}
C {devices/lab_pin.sym} 80 390 0 1 {name=l19 sig_type=std_logic lab=gatec2}
C {devices/lab_pin.sym} 80 410 0 1 {name=l20 sig_type=std_logic lab=vcm2}
C {bp_tail_loop1.sym} 0 600 0 0 {name=xtail2}
C {devices/lab_pin.sym} -80 560 0 0 {name=l21 sig_type=std_logic lab=drain2}
C {devices/lab_pin.sym} -80 580 0 0 {name=l22 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} -80 600 0 0 {name=l23 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 620 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 560 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 580 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 600 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 620 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 800 0 0 {name=xreference3}
C {devices/lab_pin.sym} -80 770 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 790 0 0 {name=l30 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 810 0 0 {name=l31 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 80 770 0 1 {name=l32 sig_type=std_logic lab=gatex3}
C {devices/lab_pin.sym} 80 790 0 1 {name=l33 sig_type=std_logic lab=gatec3}
C {devices/lab_pin.sym} 80 810 0 1 {name=l34 sig_type=std_logic lab=vcm3}
C {bp_tail_loop1.sym} 0 1000 0 0 {name=xtail3}
C {devices/lab_pin.sym} -80 960 0 0 {name=l35 sig_type=std_logic lab=drain3}
C {devices/lab_pin.sym} -80 980 0 0 {name=l36 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l37 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 1020 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 960 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 980 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1020 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 1200 0 0 {name=xreference4}
C {devices/lab_pin.sym} -80 1170 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 1190 0 0 {name=l44 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 1210 0 0 {name=l45 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 80 1170 0 1 {name=l46 sig_type=std_logic lab=gatex4}
C {devices/lab_pin.sym} 80 1190 0 1 {name=l47 sig_type=std_logic lab=gatec4}
C {devices/lab_pin.sym} 80 1210 0 1 {name=l48 sig_type=std_logic lab=vcm4}
C {bp_tail_loop1.sym} 0 1400 0 0 {name=xtail4}
C {devices/lab_pin.sym} -80 1360 0 0 {name=l49 sig_type=std_logic lab=drain4}
C {devices/lab_pin.sym} -80 1380 0 0 {name=l50 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} -80 1400 0 0 {name=l51 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 1420 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1360 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1380 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1400 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1420 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 1600 0 0 {name=xreference5}
C {devices/lab_pin.sym} -80 1570 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 1590 0 0 {name=l58 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 1610 0 0 {name=l59 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 80 1570 0 1 {name=l60 sig_type=std_logic lab=gatex5}
C {devices/lab_pin.sym} 80 1590 0 1 {name=l61 sig_type=std_logic lab=gatec5}
C {devices/lab_pin.sym} 80 1610 0 1 {name=l62 sig_type=std_logic lab=vcm5}
C {bp_tail_loop1.sym} 0 1800 0 0 {name=xtail5}
C {devices/lab_pin.sym} -80 1760 0 0 {name=l63 sig_type=std_logic lab=drain5}
C {devices/lab_pin.sym} -80 1780 0 0 {name=l64 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} -80 1800 0 0 {name=l65 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 1820 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1760 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1780 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1800 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1820 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 2000 0 0 {name=xreference6}
C {devices/lab_pin.sym} -80 1970 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 1990 0 0 {name=l72 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 2010 0 0 {name=l73 sig_type=std_logic lab=gate6}
C {devices/lab_pin.sym} 80 1970 0 1 {name=l74 sig_type=std_logic lab=gatex6}
C {devices/lab_pin.sym} 80 1990 0 1 {name=l75 sig_type=std_logic lab=gatec6}
C {devices/lab_pin.sym} 80 2010 0 1 {name=l76 sig_type=std_logic lab=vcm6}
C {bp_tail_loop1.sym} 0 2200 0 0 {name=xtail6}
C {devices/lab_pin.sym} -80 2160 0 0 {name=l77 sig_type=std_logic lab=drain6}
C {devices/lab_pin.sym} -80 2180 0 0 {name=l78 sig_type=std_logic lab=gate6}
C {devices/lab_pin.sym} -80 2200 0 0 {name=l79 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 2220 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2160 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2180 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2200 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2220 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 2400 0 0 {name=xreference7}
C {devices/lab_pin.sym} -80 2370 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 2390 0 0 {name=l86 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 2410 0 0 {name=l87 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 80 2370 0 1 {name=l88 sig_type=std_logic lab=gatex7}
C {devices/lab_pin.sym} 80 2390 0 1 {name=l89 sig_type=std_logic lab=gatec7}
C {devices/lab_pin.sym} 80 2410 0 1 {name=l90 sig_type=std_logic lab=vcm7}
C {bp_tail_loop1.sym} 0 2600 0 0 {name=xtail7}
C {devices/lab_pin.sym} -80 2560 0 0 {name=l91 sig_type=std_logic lab=drain7}
C {devices/lab_pin.sym} -80 2580 0 0 {name=l92 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} -80 2600 0 0 {name=l93 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 2620 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2560 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2580 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2600 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2620 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 2800 0 0 {name=xreference8}
C {devices/lab_pin.sym} -80 2770 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 2790 0 0 {name=l100 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 2810 0 0 {name=l101 sig_type=std_logic lab=gate8}
C {devices/lab_pin.sym} 80 2770 0 1 {name=l102 sig_type=std_logic lab=gatex8}
C {devices/lab_pin.sym} 80 2790 0 1 {name=l103 sig_type=std_logic lab=gatec8}
C {devices/lab_pin.sym} 80 2810 0 1 {name=l104 sig_type=std_logic lab=vcm8}
C {bp_tail_loop1.sym} 0 3000 0 0 {name=xtail8}
C {devices/lab_pin.sym} -80 2960 0 0 {name=l105 sig_type=std_logic lab=drain8}
C {devices/lab_pin.sym} -80 2980 0 0 {name=l106 sig_type=std_logic lab=gate8}
C {devices/lab_pin.sym} -80 3000 0 0 {name=l107 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 3020 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2960 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2980 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 3000 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 3020 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 3200 0 0 {name=xreference9}
C {devices/lab_pin.sym} -80 3170 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 3190 0 0 {name=l114 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 3210 0 0 {name=l115 sig_type=std_logic lab=gate9}
C {devices/lab_pin.sym} 80 3170 0 1 {name=l116 sig_type=std_logic lab=gatex9}
C {devices/lab_pin.sym} 80 3190 0 1 {name=l117 sig_type=std_logic lab=gatec9}
C {devices/lab_pin.sym} 80 3210 0 1 {name=l118 sig_type=std_logic lab=vcm9}
C {bp_tail_loop1.sym} 0 3400 0 0 {name=xtail9}
C {devices/lab_pin.sym} -80 3360 0 0 {name=l119 sig_type=std_logic lab=drain9}
C {devices/lab_pin.sym} -80 3380 0 0 {name=l120 sig_type=std_logic lab=gate9}
C {devices/lab_pin.sym} -80 3400 0 0 {name=l121 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 3420 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 3360 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 3380 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 3400 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 3420 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 3600 0 0 {name=xreference10}
C {devices/lab_pin.sym} -80 3570 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 3590 0 0 {name=l128 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 3610 0 0 {name=l129 sig_type=std_logic lab=gate10}
C {devices/lab_pin.sym} 80 3570 0 1 {name=l130 sig_type=std_logic lab=gatex10}
C {devices/lab_pin.sym} 80 3590 0 1 {name=l131 sig_type=std_logic lab=gatec10}
C {devices/lab_pin.sym} 80 3610 0 1 {name=l132 sig_type=std_logic lab=vcm10}
C {bp_tail_loop1.sym} 0 3800 0 0 {name=xtail10}
C {devices/lab_pin.sym} -80 3760 0 0 {name=l133 sig_type=std_logic lab=drain10}
C {devices/lab_pin.sym} -80 3780 0 0 {name=l134 sig_type=std_logic lab=gate10}
C {devices/lab_pin.sym} -80 3800 0 0 {name=l135 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 3820 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 3760 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 3780 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 3800 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 3820 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 4000 0 0 {name=xreference11}
C {devices/lab_pin.sym} -80 3970 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 3990 0 0 {name=l142 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 4010 0 0 {name=l143 sig_type=std_logic lab=gate11}
C {devices/lab_pin.sym} 80 3970 0 1 {name=l144 sig_type=std_logic lab=gatex11}
C {devices/lab_pin.sym} 80 3990 0 1 {name=l145 sig_type=std_logic lab=gatec11}
C {devices/lab_pin.sym} 80 4010 0 1 {name=l146 sig_type=std_logic lab=vcm11}
C {bp_tail_loop1.sym} 0 4200 0 0 {name=xtail11}
C {devices/lab_pin.sym} -80 4160 0 0 {name=l147 sig_type=std_logic lab=drain11}
C {devices/lab_pin.sym} -80 4180 0 0 {name=l148 sig_type=std_logic lab=gate11}
C {devices/lab_pin.sym} -80 4200 0 0 {name=l149 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 4220 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 4160 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 4180 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 4200 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 4220 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 4400 0 0 {name=xreference12}
C {devices/lab_pin.sym} -80 4370 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 4390 0 0 {name=l156 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 4410 0 0 {name=l157 sig_type=std_logic lab=gate12}
C {devices/lab_pin.sym} 80 4370 0 1 {name=l158 sig_type=std_logic lab=gatex12}
C {devices/lab_pin.sym} 80 4390 0 1 {name=l159 sig_type=std_logic lab=gatec12}
C {devices/lab_pin.sym} 80 4410 0 1 {name=l160 sig_type=std_logic lab=vcm12}
C {bp_tail_loop1.sym} 0 4600 0 0 {name=xtail12}
C {devices/lab_pin.sym} -80 4560 0 0 {name=l161 sig_type=std_logic lab=drain12}
C {devices/lab_pin.sym} -80 4580 0 0 {name=l162 sig_type=std_logic lab=gate12}
C {devices/lab_pin.sym} -80 4600 0 0 {name=l163 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 4620 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 4560 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 4580 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 4600 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 4620 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 4800 0 0 {name=xreference13}
C {devices/lab_pin.sym} -80 4770 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 4790 0 0 {name=l170 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 4810 0 0 {name=l171 sig_type=std_logic lab=gate13}
C {devices/lab_pin.sym} 80 4770 0 1 {name=l172 sig_type=std_logic lab=gatex13}
C {devices/lab_pin.sym} 80 4790 0 1 {name=l173 sig_type=std_logic lab=gatec13}
C {devices/lab_pin.sym} 80 4810 0 1 {name=l174 sig_type=std_logic lab=vcm13}
C {bp_tail_loop1.sym} 0 5000 0 0 {name=xtail13}
C {devices/lab_pin.sym} -80 4960 0 0 {name=l175 sig_type=std_logic lab=drain13}
C {devices/lab_pin.sym} -80 4980 0 0 {name=l176 sig_type=std_logic lab=gate13}
C {devices/lab_pin.sym} -80 5000 0 0 {name=l177 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 5020 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 4960 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 4980 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 5000 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 5020 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 5200 0 0 {name=xreference14}
C {devices/lab_pin.sym} -80 5170 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 5190 0 0 {name=l184 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 5210 0 0 {name=l185 sig_type=std_logic lab=gate14}
C {devices/lab_pin.sym} 80 5170 0 1 {name=l186 sig_type=std_logic lab=gatex14}
C {devices/lab_pin.sym} 80 5190 0 1 {name=l187 sig_type=std_logic lab=gatec14}
C {devices/lab_pin.sym} 80 5210 0 1 {name=l188 sig_type=std_logic lab=vcm14}
C {bp_tail_loop1.sym} 0 5400 0 0 {name=xtail14}
C {devices/lab_pin.sym} -80 5360 0 0 {name=l189 sig_type=std_logic lab=drain14}
C {devices/lab_pin.sym} -80 5380 0 0 {name=l190 sig_type=std_logic lab=gate14}
C {devices/lab_pin.sym} -80 5400 0 0 {name=l191 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 5420 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 5360 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 5380 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 5400 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 5420 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 5600 0 0 {name=xreference15}
C {devices/lab_pin.sym} -80 5570 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 5590 0 0 {name=l198 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 5610 0 0 {name=l199 sig_type=std_logic lab=gate15}
C {devices/lab_pin.sym} 80 5570 0 1 {name=l200 sig_type=std_logic lab=gatex15}
C {devices/lab_pin.sym} 80 5590 0 1 {name=l201 sig_type=std_logic lab=gatec15}
C {devices/lab_pin.sym} 80 5610 0 1 {name=l202 sig_type=std_logic lab=vcm15}
C {bp_tail_loop1.sym} 0 5800 0 0 {name=xtail15}
C {devices/lab_pin.sym} -80 5760 0 0 {name=l203 sig_type=std_logic lab=drain15}
C {devices/lab_pin.sym} -80 5780 0 0 {name=l204 sig_type=std_logic lab=gate15}
C {devices/lab_pin.sym} -80 5800 0 0 {name=l205 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 5820 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 5760 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 5780 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 5800 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 5820 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 6000 0 0 {name=xreference16}
C {devices/lab_pin.sym} -80 5970 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 5990 0 0 {name=l212 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 6010 0 0 {name=l213 sig_type=std_logic lab=gate16}
C {devices/lab_pin.sym} 80 5970 0 1 {name=l214 sig_type=std_logic lab=gatex16}
C {devices/lab_pin.sym} 80 5990 0 1 {name=l215 sig_type=std_logic lab=gatec16}
C {devices/lab_pin.sym} 80 6010 0 1 {name=l216 sig_type=std_logic lab=vcm16}
C {bp_tail_loop1.sym} 0 6200 0 0 {name=xtail16}
C {devices/lab_pin.sym} -80 6160 0 0 {name=l217 sig_type=std_logic lab=drain16}
C {devices/lab_pin.sym} -80 6180 0 0 {name=l218 sig_type=std_logic lab=gate16}
C {devices/lab_pin.sym} -80 6200 0 0 {name=l219 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 6220 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 6160 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 6180 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 6200 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 6220 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 6400 0 0 {name=xreference17}
C {devices/lab_pin.sym} -80 6370 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 6390 0 0 {name=l226 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 6410 0 0 {name=l227 sig_type=std_logic lab=gate17}
C {devices/lab_pin.sym} 80 6370 0 1 {name=l228 sig_type=std_logic lab=gatex17}
C {devices/lab_pin.sym} 80 6390 0 1 {name=l229 sig_type=std_logic lab=gatec17}
C {devices/lab_pin.sym} 80 6410 0 1 {name=l230 sig_type=std_logic lab=vcm17}
C {bp_tail_loop1.sym} 0 6600 0 0 {name=xtail17}
C {devices/lab_pin.sym} -80 6560 0 0 {name=l231 sig_type=std_logic lab=drain17}
C {devices/lab_pin.sym} -80 6580 0 0 {name=l232 sig_type=std_logic lab=gate17}
C {devices/lab_pin.sym} -80 6600 0 0 {name=l233 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 6620 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 6560 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 6580 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 6600 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 6620 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 6800 0 0 {name=xreference18}
C {devices/lab_pin.sym} -80 6770 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 6790 0 0 {name=l240 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 6810 0 0 {name=l241 sig_type=std_logic lab=gate18}
C {devices/lab_pin.sym} 80 6770 0 1 {name=l242 sig_type=std_logic lab=gatex18}
C {devices/lab_pin.sym} 80 6790 0 1 {name=l243 sig_type=std_logic lab=gatec18}
C {devices/lab_pin.sym} 80 6810 0 1 {name=l244 sig_type=std_logic lab=vcm18}
C {bp_tail_loop1.sym} 0 7000 0 0 {name=xtail18}
C {devices/lab_pin.sym} -80 6960 0 0 {name=l245 sig_type=std_logic lab=drain18}
C {devices/lab_pin.sym} -80 6980 0 0 {name=l246 sig_type=std_logic lab=gate18}
C {devices/lab_pin.sym} -80 7000 0 0 {name=l247 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 7020 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 6960 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 6980 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 7000 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 7020 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 7200 0 0 {name=xreference19}
C {devices/lab_pin.sym} -80 7170 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 7190 0 0 {name=l254 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 7210 0 0 {name=l255 sig_type=std_logic lab=gate19}
C {devices/lab_pin.sym} 80 7170 0 1 {name=l256 sig_type=std_logic lab=gatex19}
C {devices/lab_pin.sym} 80 7190 0 1 {name=l257 sig_type=std_logic lab=gatec19}
C {devices/lab_pin.sym} 80 7210 0 1 {name=l258 sig_type=std_logic lab=vcm19}
C {bp_tail_loop1.sym} 0 7400 0 0 {name=xtail19}
C {devices/lab_pin.sym} -80 7360 0 0 {name=l259 sig_type=std_logic lab=drain19}
C {devices/lab_pin.sym} -80 7380 0 0 {name=l260 sig_type=std_logic lab=gate19}
C {devices/lab_pin.sym} -80 7400 0 0 {name=l261 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 7420 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 7360 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 7380 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 7400 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 7420 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 7600 0 0 {name=xreference20}
C {devices/lab_pin.sym} -80 7570 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 7590 0 0 {name=l268 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 7610 0 0 {name=l269 sig_type=std_logic lab=gate20}
C {devices/lab_pin.sym} 80 7570 0 1 {name=l270 sig_type=std_logic lab=gatex20}
C {devices/lab_pin.sym} 80 7590 0 1 {name=l271 sig_type=std_logic lab=gatec20}
C {devices/lab_pin.sym} 80 7610 0 1 {name=l272 sig_type=std_logic lab=vcm20}
C {bp_tail_loop1.sym} 0 7800 0 0 {name=xtail20}
C {devices/lab_pin.sym} -80 7760 0 0 {name=l273 sig_type=std_logic lab=drain20}
C {devices/lab_pin.sym} -80 7780 0 0 {name=l274 sig_type=std_logic lab=gate20}
C {devices/lab_pin.sym} -80 7800 0 0 {name=l275 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 7820 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 7760 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 7780 0 1 {name=l278 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 7800 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 7820 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 8000 0 0 {name=xreference21}
C {devices/lab_pin.sym} -80 7970 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 7990 0 0 {name=l282 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 8010 0 0 {name=l283 sig_type=std_logic lab=gate21}
C {devices/lab_pin.sym} 80 7970 0 1 {name=l284 sig_type=std_logic lab=gatex21}
C {devices/lab_pin.sym} 80 7990 0 1 {name=l285 sig_type=std_logic lab=gatec21}
C {devices/lab_pin.sym} 80 8010 0 1 {name=l286 sig_type=std_logic lab=vcm21}
C {bp_tail_loop1.sym} 0 8200 0 0 {name=xtail21}
C {devices/lab_pin.sym} -80 8160 0 0 {name=l287 sig_type=std_logic lab=drain21}
C {devices/lab_pin.sym} -80 8180 0 0 {name=l288 sig_type=std_logic lab=gate21}
C {devices/lab_pin.sym} -80 8200 0 0 {name=l289 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 8220 0 0 {name=l290 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 8160 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 8180 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 8200 0 1 {name=l293 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 8220 0 1 {name=l294 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 8400 0 0 {name=xreference22}
C {devices/lab_pin.sym} -80 8370 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 8390 0 0 {name=l296 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 8410 0 0 {name=l297 sig_type=std_logic lab=gate22}
C {devices/lab_pin.sym} 80 8370 0 1 {name=l298 sig_type=std_logic lab=gatex22}
C {devices/lab_pin.sym} 80 8390 0 1 {name=l299 sig_type=std_logic lab=gatec22}
C {devices/lab_pin.sym} 80 8410 0 1 {name=l300 sig_type=std_logic lab=vcm22}
C {bp_tail_loop1.sym} 0 8600 0 0 {name=xtail22}
C {devices/lab_pin.sym} -80 8560 0 0 {name=l301 sig_type=std_logic lab=drain22}
C {devices/lab_pin.sym} -80 8580 0 0 {name=l302 sig_type=std_logic lab=gate22}
C {devices/lab_pin.sym} -80 8600 0 0 {name=l303 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 8620 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 8560 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 8580 0 1 {name=l306 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 8600 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 8620 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 8800 0 0 {name=xreference23}
C {devices/lab_pin.sym} -80 8770 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 8790 0 0 {name=l310 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 8810 0 0 {name=l311 sig_type=std_logic lab=gate23}
C {devices/lab_pin.sym} 80 8770 0 1 {name=l312 sig_type=std_logic lab=gatex23}
C {devices/lab_pin.sym} 80 8790 0 1 {name=l313 sig_type=std_logic lab=gatec23}
C {devices/lab_pin.sym} 80 8810 0 1 {name=l314 sig_type=std_logic lab=vcm23}
C {bp_tail_loop1.sym} 0 9000 0 0 {name=xtail23}
C {devices/lab_pin.sym} -80 8960 0 0 {name=l315 sig_type=std_logic lab=drain23}
C {devices/lab_pin.sym} -80 8980 0 0 {name=l316 sig_type=std_logic lab=gate23}
C {devices/lab_pin.sym} -80 9000 0 0 {name=l317 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 9020 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 8960 0 1 {name=l319 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 8980 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 9000 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 9020 0 1 {name=l322 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 9200 0 0 {name=xreference24}
C {devices/lab_pin.sym} -80 9170 0 0 {name=l323 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 9190 0 0 {name=l324 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 9210 0 0 {name=l325 sig_type=std_logic lab=gate24}
C {devices/lab_pin.sym} 80 9170 0 1 {name=l326 sig_type=std_logic lab=gatex24}
C {devices/lab_pin.sym} 80 9190 0 1 {name=l327 sig_type=std_logic lab=gatec24}
C {devices/lab_pin.sym} 80 9210 0 1 {name=l328 sig_type=std_logic lab=vcm24}
C {bp_tail_loop1.sym} 0 9400 0 0 {name=xtail24}
C {devices/lab_pin.sym} -80 9360 0 0 {name=l329 sig_type=std_logic lab=drain24}
C {devices/lab_pin.sym} -80 9380 0 0 {name=l330 sig_type=std_logic lab=gate24}
C {devices/lab_pin.sym} -80 9400 0 0 {name=l331 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 9420 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 9360 0 1 {name=l333 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 9380 0 1 {name=l334 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 9400 0 1 {name=l335 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 9420 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 9600 0 0 {name=xreference25}
C {devices/lab_pin.sym} -80 9570 0 0 {name=l337 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 9590 0 0 {name=l338 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 9610 0 0 {name=l339 sig_type=std_logic lab=gate25}
C {devices/lab_pin.sym} 80 9570 0 1 {name=l340 sig_type=std_logic lab=gatex25}
C {devices/lab_pin.sym} 80 9590 0 1 {name=l341 sig_type=std_logic lab=gatec25}
C {devices/lab_pin.sym} 80 9610 0 1 {name=l342 sig_type=std_logic lab=vcm25}
C {bp_tail_loop1.sym} 0 9800 0 0 {name=xtail25}
C {devices/lab_pin.sym} -80 9760 0 0 {name=l343 sig_type=std_logic lab=drain25}
C {devices/lab_pin.sym} -80 9780 0 0 {name=l344 sig_type=std_logic lab=gate25}
C {devices/lab_pin.sym} -80 9800 0 0 {name=l345 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 9820 0 0 {name=l346 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 9760 0 1 {name=l347 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 9780 0 1 {name=l348 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 9800 0 1 {name=l349 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 9820 0 1 {name=l350 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 10000 0 0 {name=xreference26}
C {devices/lab_pin.sym} -80 9970 0 0 {name=l351 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 9990 0 0 {name=l352 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 10010 0 0 {name=l353 sig_type=std_logic lab=gate26}
C {devices/lab_pin.sym} 80 9970 0 1 {name=l354 sig_type=std_logic lab=gatex26}
C {devices/lab_pin.sym} 80 9990 0 1 {name=l355 sig_type=std_logic lab=gatec26}
C {devices/lab_pin.sym} 80 10010 0 1 {name=l356 sig_type=std_logic lab=vcm26}
C {bp_tail_loop1.sym} 0 10200 0 0 {name=xtail26}
C {devices/lab_pin.sym} -80 10160 0 0 {name=l357 sig_type=std_logic lab=drain26}
C {devices/lab_pin.sym} -80 10180 0 0 {name=l358 sig_type=std_logic lab=gate26}
C {devices/lab_pin.sym} -80 10200 0 0 {name=l359 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 10220 0 0 {name=l360 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 10160 0 1 {name=l361 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 10180 0 1 {name=l362 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 10200 0 1 {name=l363 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 10220 0 1 {name=l364 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 10400 0 0 {name=xreference27}
C {devices/lab_pin.sym} -80 10370 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 10390 0 0 {name=l366 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 10410 0 0 {name=l367 sig_type=std_logic lab=gate27}
C {devices/lab_pin.sym} 80 10370 0 1 {name=l368 sig_type=std_logic lab=gatex27}
C {devices/lab_pin.sym} 80 10390 0 1 {name=l369 sig_type=std_logic lab=gatec27}
C {devices/lab_pin.sym} 80 10410 0 1 {name=l370 sig_type=std_logic lab=vcm27}
C {bp_tail_loop1.sym} 0 10600 0 0 {name=xtail27}
C {devices/lab_pin.sym} -80 10560 0 0 {name=l371 sig_type=std_logic lab=drain27}
C {devices/lab_pin.sym} -80 10580 0 0 {name=l372 sig_type=std_logic lab=gate27}
C {devices/lab_pin.sym} -80 10600 0 0 {name=l373 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 10620 0 0 {name=l374 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 10560 0 1 {name=l375 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 10580 0 1 {name=l376 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 10600 0 1 {name=l377 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 10620 0 1 {name=l378 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 10800 0 0 {name=xreference28}
C {devices/lab_pin.sym} -80 10770 0 0 {name=l379 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 10790 0 0 {name=l380 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 10810 0 0 {name=l381 sig_type=std_logic lab=gate28}
C {devices/lab_pin.sym} 80 10770 0 1 {name=l382 sig_type=std_logic lab=gatex28}
C {devices/lab_pin.sym} 80 10790 0 1 {name=l383 sig_type=std_logic lab=gatec28}
C {devices/lab_pin.sym} 80 10810 0 1 {name=l384 sig_type=std_logic lab=vcm28}
C {bp_tail_loop1.sym} 0 11000 0 0 {name=xtail28}
C {devices/lab_pin.sym} -80 10960 0 0 {name=l385 sig_type=std_logic lab=drain28}
C {devices/lab_pin.sym} -80 10980 0 0 {name=l386 sig_type=std_logic lab=gate28}
C {devices/lab_pin.sym} -80 11000 0 0 {name=l387 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 11020 0 0 {name=l388 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 10960 0 1 {name=l389 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 10980 0 1 {name=l390 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 11000 0 1 {name=l391 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 11020 0 1 {name=l392 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 11200 0 0 {name=xreference29}
C {devices/lab_pin.sym} -80 11170 0 0 {name=l393 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 11190 0 0 {name=l394 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 11210 0 0 {name=l395 sig_type=std_logic lab=gate29}
C {devices/lab_pin.sym} 80 11170 0 1 {name=l396 sig_type=std_logic lab=gatex29}
C {devices/lab_pin.sym} 80 11190 0 1 {name=l397 sig_type=std_logic lab=gatec29}
C {devices/lab_pin.sym} 80 11210 0 1 {name=l398 sig_type=std_logic lab=vcm29}
C {bp_tail_loop1.sym} 0 11400 0 0 {name=xtail29}
C {devices/lab_pin.sym} -80 11360 0 0 {name=l399 sig_type=std_logic lab=drain29}
C {devices/lab_pin.sym} -80 11380 0 0 {name=l400 sig_type=std_logic lab=gate29}
C {devices/lab_pin.sym} -80 11400 0 0 {name=l401 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 11420 0 0 {name=l402 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 11360 0 1 {name=l403 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 11380 0 1 {name=l404 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 11400 0 1 {name=l405 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 11420 0 1 {name=l406 sig_type=std_logic lab=vdd}
C {bp_reference.sym} 0 11600 0 0 {name=xreference30}
C {devices/lab_pin.sym} -80 11570 0 0 {name=l407 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 11590 0 0 {name=l408 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 11610 0 0 {name=l409 sig_type=std_logic lab=gate30}
C {devices/lab_pin.sym} 80 11570 0 1 {name=l410 sig_type=std_logic lab=gatex30}
C {devices/lab_pin.sym} 80 11590 0 1 {name=l411 sig_type=std_logic lab=gatec30}
C {devices/lab_pin.sym} 80 11610 0 1 {name=l412 sig_type=std_logic lab=vcm30}
C {bp_tail_loop1.sym} 0 11800 0 0 {name=xtail30}
C {devices/lab_pin.sym} -80 11760 0 0 {name=l413 sig_type=std_logic lab=drain30}
C {devices/lab_pin.sym} -80 11780 0 0 {name=l414 sig_type=std_logic lab=gate30}
C {devices/lab_pin.sym} -80 11800 0 0 {name=l415 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 11820 0 0 {name=l416 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 11760 0 1 {name=l417 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 11780 0 1 {name=l418 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 11800 0 1 {name=l419 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 11820 0 1 {name=l420 sig_type=std_logic lab=vdd}
C {devices/code_shown.sym} 0 12060 0 0 {name=stimulus only_toplevel=false value="
* bias: unit current of the reference copies
.param vtail=0.2
Vdd vdd 0 \{vdd\}
Vdrain1 drain1 0 \{vtail\}
Vdrain2 drain2 0 \{vtail\}
Vdrain3 drain3 0 \{vtail\}
Vdrain4 drain4 0 \{vtail\}
Vdrain5 drain5 0 \{vtail\}
Vdrain6 drain6 0 \{vtail\}
Vdrain7 drain7 0 \{vtail\}
Vdrain8 drain8 0 \{vtail\}
Vdrain9 drain9 0 \{vtail\}
Vdrain10 drain10 0 \{vtail\}
Vdrain11 drain11 0 \{vtail\}
Vdrain12 drain12 0 \{vtail\}
Vdrain13 drain13 0 \{vtail\}
Vdrain14 drain14 0 \{vtail\}
Vdrain15 drain15 0 \{vtail\}
Vdrain16 drain16 0 \{vtail\}
Vdrain17 drain17 0 \{vtail\}
Vdrain18 drain18 0 \{vtail\}
Vdrain19 drain19 0 \{vtail\}
Vdrain20 drain20 0 \{vtail\}
Vdrain21 drain21 0 \{vtail\}
Vdrain22 drain22 0 \{vtail\}
Vdrain23 drain23 0 \{vtail\}
Vdrain24 drain24 0 \{vtail\}
Vdrain25 drain25 0 \{vtail\}
Vdrain26 drain26 0 \{vtail\}
Vdrain27 drain27 0 \{vtail\}
Vdrain28 drain28 0 \{vtail\}
Vdrain29 drain29 0 \{vtail\}
Vdrain30 drain30 0 \{vtail\}
.include benches/bias.ctl
"}
