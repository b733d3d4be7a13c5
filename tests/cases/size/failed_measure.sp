failed_measure: a bench whose measure fails, so its figure line comes out empty

V1 a 0 pwl(0 0 1n 1)
R1 a 0 1k

.control
tran 10p 1n
meas tran crossing when v(a)=5
let read_snm_mv = crossing * 1000
echo "read_snm_mv = $&read_snm_mv"
.endc

.end
