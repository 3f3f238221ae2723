servo integrating capacitance as the kit's model gives it
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

VDD vdd 0 {vdd}
VS inp inn dc 0
RS inn 0 1k
XDUT inp inn outp outn vcm vdd 0 tacit_servo

.control
set num_threads=1
* one short step with initial conditions sets every device up; its values are not used
tran 1n 2n 0 1n uic
* every cap_cmim of the three servos: two integrating capacitors and the
* output compensation capacitor in each
let servo_pf = 0
let servo_pf = servo_pf + @c.xdut.xs1.xservo.xnet.xcsp.c1[capacitance] * 1e12
let servo_pf = servo_pf + @c.xdut.xs1.xservo.xnet.xcsn.c1[capacitance] * 1e12
let servo_pf = servo_pf + @c.xdut.xs1.xservo.xnet.xcc.c1[capacitance] * 1e12
let servo_pf = servo_pf + @c.xdut.xs2.xservo.xnet.xcsp.c1[capacitance] * 1e12
let servo_pf = servo_pf + @c.xdut.xs2.xservo.xnet.xcsn.c1[capacitance] * 1e12
let servo_pf = servo_pf + @c.xdut.xs2.xservo.xnet.xcc.c1[capacitance] * 1e12
let servo_pf = servo_pf + @c.xdut.xs3.xservo.xnet.xcsp.c1[capacitance] * 1e12
let servo_pf = servo_pf + @c.xdut.xs3.xservo.xnet.xcsn.c1[capacitance] * 1e12
let servo_pf = servo_pf + @c.xdut.xs3.xservo.xnet.xcc.c1[capacitance] * 1e12
echo "servo_pf = $&servo_pf"
.endc
.end
