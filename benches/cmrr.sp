* common-mode rejection at 1 Hz of the open loop, held at vcm by a servo from out to inn
Xdut inp inn out vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc {vcm} ac 1
cout out 0 {cload}
* the servo's corner sits near 1e-10 Hz, so the loop is closed at dc and open at 1 Hz
rservo out held 1g
cservo held 0 1
vinn inn held dc 0 ac 1

.control
set noaskquit
ac lin 1 1 1
let common = v(out)
alter vin acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac lin 1 1 1
let differential = v(out)
let cmrr = db(differential / ac1.common)
echo "cmrr_db = $&cmrr"
.endc
.end
