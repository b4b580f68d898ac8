Tracking record
===============

Run: make tracking: the schematic with the extracted ring and DAC at tt, the logic in d_cosim and the counter's flops as XSPICE flops; signoff sim bench/tracking.toml tracking --corner tt --samples 0 on the circuits and decks of commit 34a1e93, to the deck's end at 26.2 us, read by sanderling.tracking of the commit that holds this record. The clock's frequency is read in windows of 200 ns after DONE.

DONE at 2.220 us on code 14 (795.3 MHz). N0 was learned at 10.11 us and the supply began to fall at 10.30 us. The code moved 3 times, last at 22.67 us, and is on code 17 at 796.3 MHz with VDD at 1.080 V at the end of the run; 1 window decided after the last move held the code.

After DONE the clock read from 772.8 to 796.4 MHz in its windows, and 2.6 us of windows lay outside 776 to 824 MHz.

The count gate rose, deciding a window, at 6.95, 10.11, 13.25, 16.40, 19.55, 22.69, 25.84 us (the first rise opens the first window, the second learns N0).

=========  =========  ====  =======
Time (us)  f (MHz)    Code  VDD (V)
=========  =========  ====  =======
2.27       795.30     14    1.200
3.27       794.83     14    1.200
4.27       794.89     14    1.200
5.27       794.98     14    1.200
6.27       794.87     14    1.200
7.27       794.86     14    1.200
8.27       794.88     14    1.200
9.27       794.83     14    1.200
10.27      790.93     14    1.149
11.27      773.01     14    1.080
12.27      773.05     14    1.080
13.27      781.11     15    1.080
14.27      781.06     15    1.080
15.27      781.02     15    1.080
16.27      784.02     16    1.080
17.27      788.46     16    1.080
18.27      788.39     16    1.080
19.27      788.50     16    1.080
20.27      788.50     16    1.080
21.27      788.42     16    1.080
22.27      788.45     16    1.080
23.27      796.31     17    1.080
24.27      796.37     17    1.080
25.27      796.36     17    1.080
=========  =========  ====  =======

.. image:: tracking.png
