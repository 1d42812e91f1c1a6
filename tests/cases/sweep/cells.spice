.subckt standin_load a b
R1 a b 1k
.ends standin_load
