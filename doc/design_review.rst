Design review cases
===================

Cases from the second review of the plan (read against the plan and the specification, not
simulated when found). Each entry says whether the case held for the plan and what the project
now does about it.

Case 1: the 64-code agreement run never exercises the low binary cells
----------------------------------------------------------------------

Held for the plan. With the ramp's codes 0, 4, .., 252 and A holding the even-indexed samples,
A only ever holds codes 8j, so L = (code + 8) & 15 is 0 or 8 and b0..b3 stay off; B holds
8j + 4, so L is 4 or 12: b0..b2 stay off and b3 is always on. In the zero state b0..b3 switch
together. A model with the weights of b0 and b2 exchanged would pass the agreement run.

What the project does: the golden selection model gives the agreement run its own 64 codes
(``agree_codes`` in the golden TRI-DEMRZ selection; the set ``agree`` of the generated vectors).
Each sub-DAC sees all 16 values of L, each L value meets both values of s (randomization on,
from the dense seed), each sub-DAC's LSB passes through both b0 and b1, and every 16-code band
holds at least three codes. A test checks that coverage, and another that the plan's
0, 4, .., 252 fails it. The ramp bench keeps 0, 4, .., 252 as the architecture's bench table
says: it shows conversion, not agreement. The ``agree`` bench itself comes with the model; until
then the rule stands in the pending list under ``model``.

A form ``code = (a i + c) mod 256`` cannot meet the coverage: every code A holds then has the
parity of c, so each sub-DAC meets one parity of L only. The chosen codes step A and B
separately: ``code_i = (5 floor(i/2) + 127 (i mod 2)) mod 256``.
