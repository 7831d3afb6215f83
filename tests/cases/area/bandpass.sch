v {xschem version=3.4.5 file_version=1.2}
C {devices/iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 280 0 0 {name=p_q[1] lab=q[1]}
C {devices/iopin.sym} -400 300 0 0 {name=p_q[0] lab=q[0]}
C {bp_reference.sym} 0 0 0 0 {name=xreference}
C {bp_core.sym} 0 200 0 0 {name=xcore}
C {bp_tail_loop1.sym} 0 600 0 0 {name=xtail1}
C {bp_tail_loop2.sym} 0 800 0 0 {name=xtail2}
C {bp_tail_input.sym} 0 1000 0 0 {name=xtailin}
C {bp_tail_loss.sym} 0 1200 0 0 {name=xtailloss}
C {bp_tail_negative.sym} 0 1400 0 0 {name=xtailx}
C {bp_cmfb_a.sym} 0 1600 0 0 {name=xcma}
C {bp_cmfb_b.sym} 0 1800 0 0 {name=xcmb}
C {bp_tail_cm.sym} 0 2000 0 0 {name=xtailcap}
C {bp_tail_cm.sym} 0 2200 0 0 {name=xtailcan}
C {bp_tail_cm.sym} 0 2400 0 0 {name=xtailcbp}
C {bp_tail_cm.sym} 0 2600 0 0 {name=xtailcbn}
C {bp_follower.sym} 0 2800 0 0 {name=xoutp}
C {bp_follower.sym} 0 3000 0 0 {name=xoutn}
