* ==============================================================================
* ladder_code.sp    ladder bits from the code on node code
* ==============================================================================
* The benches drive node code with a voltage equal to the register value; each
* bit reaches the ladder at vccd through a 100 ohm driver.
bb9 s9 0 v = {vccd}*(floor((v(code)+0.5)/512) - 2*floor((v(code)+0.5)/1024))
bb8 s8 0 v = {vccd}*(floor((v(code)+0.5)/256) - 2*floor((v(code)+0.5)/512))
bb7 s7 0 v = {vccd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
bb6 s6 0 v = {vccd}*(floor((v(code)+0.5)/64)  - 2*floor((v(code)+0.5)/128))
bb5 s5 0 v = {vccd}*(floor((v(code)+0.5)/32)  - 2*floor((v(code)+0.5)/64))
bb4 s4 0 v = {vccd}*(floor((v(code)+0.5)/16)  - 2*floor((v(code)+0.5)/32))
bb3 s3 0 v = {vccd}*(floor((v(code)+0.5)/8)   - 2*floor((v(code)+0.5)/16))
bb2 s2 0 v = {vccd}*(floor((v(code)+0.5)/4)   - 2*floor((v(code)+0.5)/8))
bb1 s1 0 v = {vccd}*(floor((v(code)+0.5)/2)   - 2*floor((v(code)+0.5)/4))
bb0 s0 0 v = {vccd}*(floor(v(code)+0.5)       - 2*floor((v(code)+0.5)/2))

* Bit drivers
rd9 s9 d9 100
rd8 s8 d8 100
rd7 s7 d7 100
rd6 s6 d6 100
rd5 s5 d5 100
rd4 s4 d4 100
rd3 s3 d3 100
rd2 s2 d2 100
rd1 s1 d1 100
rd0 s0 d0 100
