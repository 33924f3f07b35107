# The level-restoring buffer's duty cycle fell to 0.31

The first buffer for the current-fed ring took its load current from a 6.4u/8u PMOS on the PTAT copy
gate, at 0.4 times the ring current, and drove a plain inverter. In the ring block bench at typical,
25 C the clock's duty cycle was 0.31 to 0.41 and the buffer drew 1.4 uA to 2.9 uA. The long load's drain
junction and overlap put several femtofarads on the restored node, which rises only on the load current
while the input NMOS pulls it down fast, so the high phase was cut short. It was worse at 1.32 V, where
the node has further to rise.

We fixed it with a 1.5u/2u load on its own filtered bias line, which has a small drain, and a skewed
first inverter (0.4u/0.13u NMOS, 0.15u/0.4u PMOS) whose low threshold shortens the slow rising edge.
The same bench then gave a duty cycle of 0.47 to 0.51 at typical, 25 C
(`signoff sim signoff/tsense.toml ring --corner typical --at temp=25`, schematic).

## The buffer's input kicks the ring

With the rail started near its running level and the ring measured after 1.7 us, the ring block bench
at the fast corner (ff, bcs, 100 C) moved f(2.5 uA)/f(1.5 uA) by -0.060% from 1.08 V to 1.32 V, against
-0.001% at typical, 25 C. The buffer's input NMOS couples mid, which swings from 0 to VDD, back into the
ring's last stage through its gate-drain overlap, so the kick grows with VDD. An earlier ring bench that
counted from 0.7 us, while the rail still settled, had hidden this under its own drift.

A 0.3u/0.5u input (and dummies of the same size on the other stages) halved it to -0.033% and raised
the duty cycle to 0.52 to 0.57. A weaker buffer load (1.2u/2u) brought the duty cycle back to 0.5 but
the movement to -0.066%, so the movement follows the timing of the kick within the ring's period as
much as its size. We kept the 0.3u input with the 1.5u/2u load.
