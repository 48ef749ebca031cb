# OTP read path (not built yet)

This is the description that the read path's logic, its bench and the trim
procedure follow. Nothing of the logic exists yet; its rows stand in
`signoff/pending`.

## The word
One 16-bit word in two bytes of the outside OTP port:

| bits | field |
|---|---|
| 5:0 | slope code s (c) |
| 11:6 | level code l (L) |
| 15:12 | check = NOT (W[3:0] XOR W[7:4] XOR W[11:8]) |

Byte 0 (OTP address 0) holds W[7:0], byte 1 (address 1) holds W[15:8].
A blank array (all 0) gives a computed check of 1111 against a stored 0000,
and an all-ones array a computed 0000 against a stored 1111: both fail.
`cedaro/trim.py` gives the two bytes for the chosen codes (`otp_bytes(c, l)`),
and the programmer writes exactly those.

## Behaviour
- After reset, the logic reads byte 0 then byte 1, checks the word, and drives
  s[5:0] and l[5:0]. Until the read ends the codes are the fallback,
  c = 31, L = 32. A failed check keeps the fallback and raises the fault flag.
  In pin mode the static pins pass straight through.

## Timing budget (second review, case 3)
The output must settle within 1% by 20 us after the supply ramp ends, and the
step from the fallback to the read codes can be 14% of the output. So the
read must end by 4 us after the ramp ends: reset released at most 2 us after
the ramp, a read of at most 16 clock cycles at 8 MHz or more (2 us), which
leaves 16 us for the current to settle on the loaded codes. The logic bench
counts the cycles from reset release to the codes; the start-up bench applies
the code step at 4 us after the ramp.
