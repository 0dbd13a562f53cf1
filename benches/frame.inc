* Lonchop tester frame
* bit k of a frame word, 0 or 1
.func frame_bit(word, k) {floor(word/pow(2, k)) - 2*floor(word/pow(2, k + 1))}

* One 16-bit frame, MSB first, from start at 10 MHz with 2 ns edges.
* TSDI moves on the falling TSCK edge, so the controller samples each bit mid-period.
* Both sources sit on reference pins, so frames in series add up.
.subckt tester_frame sck sdi sck_ref sdi_ref params: command=0 key=165 start=100n level=1.8
.param word={command*4096 + key}
VSCK sck sck_ref PULSE(0 {level} {start + 50n} 2n 2n 48n 100n 16)
VSDI sdi sdi_ref PWL(0 0 {start} 0
+ {start + 2n} {level*frame_bit(word, 15)} {start + 100n} {level*frame_bit(word, 15)}
+ {start + 102n} {level*frame_bit(word, 14)} {start + 200n} {level*frame_bit(word, 14)}
+ {start + 202n} {level*frame_bit(word, 13)} {start + 300n} {level*frame_bit(word, 13)}
+ {start + 302n} {level*frame_bit(word, 12)} {start + 400n} {level*frame_bit(word, 12)}
+ {start + 402n} {level*frame_bit(word, 11)} {start + 500n} {level*frame_bit(word, 11)}
+ {start + 502n} {level*frame_bit(word, 10)} {start + 600n} {level*frame_bit(word, 10)}
+ {start + 602n} {level*frame_bit(word, 9)} {start + 700n} {level*frame_bit(word, 9)}
+ {start + 702n} {level*frame_bit(word, 8)} {start + 800n} {level*frame_bit(word, 8)}
+ {start + 802n} {level*frame_bit(word, 7)} {start + 900n} {level*frame_bit(word, 7)}
+ {start + 902n} {level*frame_bit(word, 6)} {start + 1000n} {level*frame_bit(word, 6)}
+ {start + 1002n} {level*frame_bit(word, 5)} {start + 1100n} {level*frame_bit(word, 5)}
+ {start + 1102n} {level*frame_bit(word, 4)} {start + 1200n} {level*frame_bit(word, 4)}
+ {start + 1202n} {level*frame_bit(word, 3)} {start + 1300n} {level*frame_bit(word, 3)}
+ {start + 1302n} {level*frame_bit(word, 2)} {start + 1400n} {level*frame_bit(word, 2)}
+ {start + 1402n} {level*frame_bit(word, 1)} {start + 1500n} {level*frame_bit(word, 1)}
+ {start + 1502n} {level*frame_bit(word, 0)} {start + 1600n} {level*frame_bit(word, 0)}
+ {start + 1602n} 0)
.ends tester_frame
