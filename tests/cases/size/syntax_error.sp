syntax_error: a bench that ngspice refuses

V1 a 0 1
R1 a 0 broken_value_without_a_number
.control
op
echo "read_snm_mv = 1"
.endc

.end
