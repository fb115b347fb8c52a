* wimpel-dac dummy load
.subckt dummy_load dump_p dump_n vss
* 10u/0.69u: 18 ohm of body and 3.5 ohm at each contact
XRP dump_p vss vss rppd w=10u l=0.69u b=0
XRN dump_n vss vss rppd w=10u l=0.69u b=0
.ends dummy_load
