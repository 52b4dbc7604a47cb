* elk_path output pole with four paths on the outputs

.include ../../../circuits/elk_path.spice
.include ../../../circuits/elk_bias.spice
.include ../../../circuits/elk_load.spice

* one path passing code 63, so outn carries full scale and outp none
Xpath outp outn vdd vss vbn vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss elk_path

* three paths in dump
Xidle1 outp outn vss vdd vbn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vdd vss elk_path
Xidle2 outp outn vss vdd vbn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vdd vss elk_path
Xidle3 outp outn vss vdd vbn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vdd vss elk_path

* bias and load
Xbias iref vbn vdd vss elk_bias
Xload outp outn vdd vss elk_load
rbenchp vdd outp 50
rbenchn vdd outn 50
cpadp outp vss 200f
cpadn outn vss 200f

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 127u

* probe one side at a time
* Both capacitances exclude the 200 fF pad.
iprobep vss outp dc 0 ac 1
iproben vss outn dc 0 ac 0

.control
ac lin 1 1g 1g
let admittance = 1/v(outp)
let empty_side_ff = imag(admittance)/(2*pi*1e9)*1e15 - 200
alter iprobep acmag = 0
alter iproben acmag = 1
ac lin 1 1g 1g
let admittance = 1/v(outn)
let resistance = 1/real(admittance)
let full_side_ff = imag(admittance)/(2*pi*1e9)*1e15 - 200
let tau_ps = resistance*(full_side_ff + 200)*1e-3
let empty_side_ff = ac1.empty_side_ff
print resistance empty_side_ff full_side_ff tau_ps
.endc

.end
