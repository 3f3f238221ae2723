* round-number parameters for the model tests, not taken from the transistors
.param rvcm=500k
.param g1=10 fp1=1meg fin1=10meg rin1=20k clip1=0.25 knee1=3 vos1=2m white1=1e-15 kf1=1e-12 af1=1
+ k1=0.05 tau1=50u a01=20 ilim1=5n vlin1=50m vsos1=0.5m
.param g2=8 fp2=800k fin2=2meg rin2=100k clip2=0.25 knee2=4 vos2=-3m white2=4e-15 kf2=4e-12 af2=1
+ k2=0.05 tau2=40u a02=20 ilim2=5n vlin2=50m vsos2=-1m
.param g3=12.5 fp3=600k fin3=2meg rin3=100k clip3=0.25 knee3=6 vos3=1m white3=4e-15 kf3=4e-12 af3=1
+ k3=0.04 tau3=40u a03=30 ilim3=5n vlin3=50m vsos3=2m

.model chain receive_chain rvcm={rvcm}
+ g1={g1} fp1={fp1} fin1={fin1} rin1={rin1} clip1={clip1} knee1={knee1} vos1={vos1} white1={white1} kf1={kf1} af1={af1}
+ k1={k1} tau1={tau1} a01={a01} ilim1={ilim1} vlin1={vlin1} vsos1={vsos1}
+ g2={g2} fp2={fp2} fin2={fin2} rin2={rin2} clip2={clip2} knee2={knee2} vos2={vos2} white2={white2} kf2={kf2} af2={af2}
+ k2={k2} tau2={tau2} a02={a02} ilim2={ilim2} vlin2={vlin2} vsos2={vsos2}
+ g3={g3} fp3={fp3} fin3={fin3} rin3={rin3} clip3={clip3} knee3={knee3} vos3={vos3} white3={white3} kf3={kf3} af3={af3}
+ k3={k3} tau3={tau3} a03={a03} ilim3={ilim3} vlin3={vlin3} vsos3={vsos3}
