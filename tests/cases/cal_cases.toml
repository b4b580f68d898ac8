# The law f = 190 MHz + code * 8 MHz lands on 26 (011010), which reads 22
# with the bits reversed. Every trial is at least 1.1 counts from 128.5.

[search]
f_base = 190e6
f_step = 8e6
release = 40e-9
ref_stop = 2.62e-6
stop = 2.9e-6
code = 26

[stall]
f_base = 190e6
f_step = 8e6
release = 40e-9
ref_stop = 1.02e-6
stop = 2.4e-6
