* the same chain as single stages and servos
.model stage1 gain_stage g={g1} fp={fp1} fin={fin1} rin={rin1} clip={clip1} knee={knee1} vos={vos1} white={white1} kf={kf1} af={af1}
.model servo1 dc_servo g={g1} k={k1} tau={tau1} a0={a01} ilim={ilim1} vlin={vlin1} vsos={vsos1}
.model stage2 gain_stage g={g2} fp={fp2} fin={fin2} rin={rin2} clip={clip2} knee={knee2} vos={vos2} white={white2} kf={kf2} af={af2}
.model servo2 dc_servo g={g2} k={k2} tau={tau2} a0={a02} ilim={ilim2} vlin={vlin2} vsos={vsos2}
.model stage3 gain_stage g={g3} fp={fp3} fin={fin3} rin={rin3} clip={clip3} knee={knee3} vos={vos3} white={white3} kf={kf3} af={af3}
.model servo3 dc_servo g={g3} k={k3} tau={tau3} a0={a03} ilim={ilim3} vlin={vlin3} vsos={vsos3}
