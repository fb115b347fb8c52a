wrdata layouts for the reader tests
* Regenerate with: ngspice -b wrdata.sp (from this folder)
va a 0 pulse(0 1 100p 50p 50p 400p 1n)
r1 a b 1k
c1 b 0 0.2p
.control
tran 50p 1n
wrdata tran_pairs.txt v(a) v(b)
set wr_vecnames
wrdata tran_named.txt v(a) v(b)
set wr_singlescale
wrdata tran_single.txt v(a) v(b)
.endc
.end
