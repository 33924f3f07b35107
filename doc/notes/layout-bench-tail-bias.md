# A resistor-fed tail bias moved the core's own row with the supply

The first core_alone bench set nb_tail with 250 kohm from vdd into a 4u/4u NMOS diode. That tail current
follows VDD by about 40% over 1.08 V to 1.32 V, and OTA1's systematic offset follows the tail current.
On the extracted core at slow, 100 C the voltage across R1 read 1.033 times (kT/q) ln 8 at 1.08 V and
1.042 times at 1.32 V (`signoff sim signoff/dvbe_core.toml core_alone --corner slow --at vdd=1.08,1.32
--at temp=-20,100`), so the row judged the bench's bias along with the drawn block.

The three block benches now feed 0.65 uA into a 1u/4u diode, as the mirror bank does with about I_P/4.
The same run then reads 1.035 and 1.036 at slow, 100 C. Note that the core still moves by itself at
the cold end: 1.051 at 1.08 V and 1.043 at 1.32 V at slow, -20 C, about 0.85% of I_P over the supply
range with a fixed tail bias.
