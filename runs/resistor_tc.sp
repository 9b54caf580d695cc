* tc1 of -2.5e-3/K on a plain resistor and on a behavioural one, from a model and from the instance

V1 a 0 dc 1
Rplain a n1 plain r = 1k
Vplain n1 0 0
Rmodel a n2 plain r = {1k * (1 + 1e-9 * abs(v(a, n2)))}
Vmodel n2 0 0
Rinstance a n3 r = {1k * (1 + 1e-9 * abs(v(a, n3)))} tc1 = -2.5e-3
Vinstance n3 0 0
.model plain r tc1 = -2.5e-3 tnom = 27

.control
set num_threads=1
option temp = 70
op
let plain_hot = 1 / i(vplain)
let behavioural_model_hot = 1 / i(vmodel)
let behavioural_instance_hot = 1 / i(vinstance)
print plain_hot behavioural_model_hot behavioural_instance_hot
.endc
.end
