* outbuf bench as signoff runs it, cut to its instances
.include cells.spice
xbi IOP ION ibip ibin OIP OIN vddb 0 outbuf
xbq QOP QON ibqp ibqn OQP OQN vddb 0
+ outbuf
xd OIP OIN OQP OQN idi idq DETI DETQ vdd 0 detector
.end
