* Bare p-tap ring test instance
.subckt ring_p_test VSUB
.ends
