Design failures
===============

Each entry is a failure met while the first loop was brought up, with its cause and the fix that went into the circuit or the bench. They are kept so that the same trap is not walked into twice.

Oscillator and bank
-------------------

Bank slices sized with m on a subcircuit
   The first core oscillated at 14 GHz instead of 6.4 GHz. Each bank bit was one slice subcircuit instanced with ``m=2^k``, and ngspice did not carry ``m`` through the kit's ``cap_cmim`` subcircuit, so every slice had the capacitance of one unit (an AC drive on one slice read 5.3 fF at m=1 and at m=64). Each bit is now sized by its own plate width, and ``m`` appears only on kit transistors and resistors, whose subcircuits pass it to the device.

Core starved at 2 mA
   With the NMOS gate at 0.75 V the stack ran 2 mA and did not start. The lv NMOS needs about 0.85 V of gate bias for 5 mA with 10 ohm of degeneration, and a 96 um PMOS took 0.67 V of the supply. The PMOS was widened to 150 um, Rs1 and Rs2 were cut to about 10 ohm, and vbn now comes from a replica running 155 uA.

Slow plate bias after a carry
   The first vco bench run read a band 590 MHz wide at code 32. After the 31 to 32 carry the MSB plates settled through 10 kohm against 300 fF (3 ns), so the first 5 ns slot was measured on a moving bank. The pull resistors now scale as 16 kohm divided by the bit weight, which gives every bit the same RC, and the bench measures each slot after 3 ns.

Odd codes short of an LSB
   band_overlap came out at 26 % because every even-to-odd step was about 14 MHz and every odd-to-even step about 30 MHz. The LSB slice carried relatively more switch junction (one finger has two outer diffusions), more plate-resistor edge capacitance and more MIM edge capacitance than the larger bits, so its on-to-off change was 20 % short. Each bit is now built from whole unit switches (``m`` on the transistor and the pull resistors) and its plate width is corrected for the kit's 40 aF/um MIM edge term. The measured slice weights are 2.92, 5.83 and 93.3 fF for bits 0, 1 and 5.

Development loop
----------------

Reference placed 115 degrees late
   The first behavioural loop run started 174 degrees from its lock point instead of 60. The bench measured the reference buffer's delay from the 50 % point of ref_in but placed the start of the source's 100 ps edge, so every start was 50 ps (115 degrees) late. The delay is now taken from the start of the source edge.

Wrong preset for the behavioural VCO
   The behavioural loop slipped for 300 ns from a 10 MHz error. The preset ignored the two tracking units that the loop deck switches on (half an LSB). Presets now come from a VCO run with the same tracking code as the loop deck.
