loop of known gain for the servo bench's double injection
* Zin is 1 kOhm with 1 pF, the return is -10 times the input behind 2 kOhm, so the
* loop gain is 10 Zin / (Zin + 2 kOhm), 3.33 at low frequency.
rin sinkside 0 1k
cin sinkside 0 1p
eloop return 0 sinkside 0 -10
rout return otaside 2k
vinject sinkside otaside dc 0 ac 1
iinject 0 sinkside dc 0 ac 0

.control
@INJECTION@
let input_impedance = 1 / (1e-3 + j(2 * pi * real(frequency) * 1e-12))
let exact = 10 * input_impedance / (input_impedance + 2e3)
let low_frequency = mag(exact[0])
let worst_error = vecmax(mag(loop / exact - 1))
print low_frequency worst_error
.endc
.end
