# cnt73: why the sense decisions are biased (schematic, slow)

On the schematic of cnt73 as it stood at commit c3550db (cells/cnt73.spice and its leaves, each
I2 with 6.5 units of ballast) in cnt73_vectors' deck this
measures how I1 - I2 is made up at the decisions that the schematic run gets wrong, which cause
each part has, and which changes of wiring, ballast, enable timing or device sizes remove it.
Every figure comes from `scripts/cnt73_bias.py` (each table names its command). No cell,
schematic or network of the library was changed.

## What was run

- The corners' model headers are copies of sign-off's `header.spice` from
  `build/signoff/s73slow/spec/cnt73_vectors/slow/` and `build/signoff/s73typ/spec/cnt73_vectors/typ/`
  of `signoff sim`: `build/hdr/slow.spice` (mos_ss, cap_wcs, 125 C, VDD 1.08 V) and `build/hdr/typ.spice` (mos_tt, cap_typ,
  25 C, VDD 1.2 V).
- Each run is benches/cnt73_vectors.py's deck (10 ns cycle, 3 ns precharge, 50 ps edges, 20 fF
  on each Y, 5 ps samples) on a copy of the schematic that the script writes, with inner nets
  added to its `wrdata` line: R, RB, ES, ESB, ENB, P0..P6, and cs, n8, n9 of every sense
  amplifier, beside the bench's own. Verdicts and margins are the bench's
  (ratioweight/sttl_vectors.py): the margin is the least s (I1 - I2) from the sense enable's
  crossing of VDD/2 until |SA - SB| reaches VDD/2, with s = +1 on the true side.
- The short list is scripts/cnt73_probe.py's ten vectors (0000000, 0000001, 0000011, 0000111,
  0001111, 0011111, 0111111, 1111111, 0000101, 0101010), after a warm-up of all ones. On it the
  as-drawn schematic gives the five failing cases within 2.4 mV of the 128-vector run: 2+ at v = 1
  -15.7 mV here and -18.1 mV over 128; 6+ at v = 6 -16.5 / -16.9; y1 at v = 2 -3.8 / -3.8;
  y0 at v = 1 -115.1 / -115.1.
- ngspice-45, one thread a run, at most three runs at once. The commands, from the clone's root
  with `export PYTHONPATH=$PWD`:

      python3 scripts/cnt73_bias.py budget --header build/hdr/slow.spice
      python3 scripts/cnt73_bias.py fixes --header build/hdr/slow.spice
      python3 scripts/cnt73_bias.py fixes --detail --only dummies8 tails_vdd tails_rb unshared --header build/hdr/slow.spice
      python3 scripts/cnt73_bias.py fixes --explore --header build/hdr/slow.spice
      python3 scripts/cnt73_bias.py fixes --explore --corner typ --header build/hdr/typ.spice
      python3 scripts/cnt73_bias.py fixes --explore --detail --only late12_bylayer3_trimF late12_bylayer_trimF late12_trimD --header build/hdr/slow.spice
      python3 scripts/cnt73_bias.py fixes --explore --detail --only late12_bylayer3_trimF late12_trimD --corner typ --header build/hdr/typ.spice
      python3 scripts/cnt73_bias.py full --header build/hdr/slow.spice --header build/hdr/typ.spice --only asdrawn late12_trimE late12_bylayer3_trimF

  Each run's folder is `build/cnt73_bias/CORNER_VARIANT_N/` (netlist, deck, log, waves; not
  committed); a run whose netlist and deck are unchanged reads its earlier waves.

## Findings in short

1. **The pairs' channel charge is the largest cause.** When a tail turns on, the common source
   cs of its pair falls by 210 to 380 mV, and the pair draws charge from its gates. I1 carries
   five pairs and each I2 carries one. With every latch held, the three layer-1 tails pull I1
   down by 31.5 mV at v = 0 and by up to 98.5 mV at v = 7 in their first 0.6 ns. Each layer-1
   I2 falls 12 to 39 mV (its own pair). The layer-2 I2 nodes have no pair there and rise 4 to
   7 mV. A pair draws most from I1 when I1 stands above that gate's I2 (M10 then carries the
   tail current), so the draw on I1 grows by about 10 mV for each input at 1. At 6+'s decision
   2+ and 4+ are true, and the draw costs 65.9 mV on I1 - I2_G6. Layer 2 decides after the
   draw, which lands on I1 with nothing on I2_Y: -46.5 to -69.4 mV in the layer-2 cases.
2. **C(I1) > C(I2) while the plates fall.** I1 steps 63.1 mV a unit (81.4 fF, 17.1 Cu) and every
   I2 69.4 to 71.1 mV (72.3 to 74.1 fF, 15.2 to 15.6 Cu). With the tails off, the four pairs that
   I1 carries beyond an I2 weigh about 8 units, not the 6.5 units of ballast. The error grows with
   the units on R. 2+ (5.5 units) loses 31.9 mV at v = 1, and 6+ (1.5 units) gains 7.7 mV.
3. **I1 has not settled at VDD when the precharge ends.** It is +8.0 to +10.3 mV over VDD, and
   the I2 nodes are +1.0 to +2.7 mV, so every decision is pushed 6.8 to 8.4 mV toward true. In the
   last 2 ns of the precharge I1 falls by about a third each 0.5 ns (+45.9 to +9.5 mV) while
   I2_G2 falls from +32.7 to +1.4 mV. Meanwhile the five cs nodes, which float with the tails
   off, are still charging (43 to 97 mV in those 2 ns). The level hardly depends on how far
   the plates pushed I1 at the cycle's start (peak +12.6 or +109.3 mV, level +8.0 or +9.5 mV),
   and a 4 ns precharge halves it (+4.6 to +5.3 mV).
4. **Smaller terms.** The reset's opening (RB rising, R's first bump) lifts every node by 5 mV,
   with differences under 0.6 mV. The drift after the plates settle, with the tails off, is +1.4
   to +3.6 mV toward true. The latches' coupling back through the pairs is -7.5 to +0.3 mV, and
   the layer-1 latches pull I1 by 6.0 to 7.5 mV before layer 2 decides.
5. **2+ at v = 1** ends at -4.4 mV, on the right side but 27 mV short of the ideal -31.2 mV.
   Even so, it decides true. Its latch starts as the tails turn on, while I1 - I2 is still
   +12.8 mV: the gain error has taken the -31.2 mV that the plates should give, and the level
   and the drift add 11.7 mV. The draw that brings I1 - I2 below zero comes over the next
   0.5 ns, and the latch, which has been integrating since the enable, still resolves toward
   true. The bench's margin, -15.7 mV, is I1 - I2 just after ESE.
6. **y0 at v = 1 is -115 mV because 2+ decided wrong.** Q_G2 stays high, so two of the six Q
   units on I2_Y0 do not fall: -96.0 mV against the ideal. With the Q plates driven ideally by
   minnick's decisions, y0 at v = 1 is +8.1 mV. The rest of the way to +31 mV is layer 1's draw
   on I1 (-46.5 mV) and its latches' coupling (-7.5 mV), less the precharge level (+6.8 mV).
7. **The four foreign pairs on I1 account for the bias.** With only the judged gate's pair on I1
   (the other four on an ideal copy of I1) and 6.5 units of ballast on I1, every case lands
   between +24.8 and +36.2 mV.
8. **A fix without a leaf change: late12_bylayer3_trimF.** Layer 2 gets its own input network,
   every latch is released about 0.9 ns after its tail turns on, and the thresholds are trimmed
   by moving ballast units onto R. Over all 128 vectors it gives 0 wrong output bits at slow and
   at typ, with least margins of +5.1 to +24.0 mV (slow) and +13.3 to +26.1 mV (typ), on 73 MIM
   units against 74.5 as drawn. The same latches with trims on the shared I1 (late12_trimE) give
   0 wrong at slow but 57 at typ: the draws shift with the corner by more than a half unit of
   trim can absorb.

## 1. The budget of each decision

`python3 scripts/cnt73_bias.py budget --header build/hdr/slow.spice`: runs `slow_asdrawn_10`, the held copies
`slow_held_*_10`, `slow_idealq_10` and `slow_onepair_*_10`.

**How the rows are made.** Each row is the change of I1 and of the gate's I2 over one window of
the cycle in the as-drawn run, with its ideal share of I1 - I2. In the ideal, the plates fall
by U a unit (U = 62.4 mV, the bench's figure from the first vector), layer 1's Q plates fall by
U a unit as minnick decides, and nothing else moves. The last column is s (difference - ideal):
it is negative where the row pushes toward the wrong side. The rows add up to I1 - I2 at the
resolution (|SA - SB| = VDD/2) less the ideal +-31.2 mV.

**The windows.** A window starts or ends when E starts to fall, when R falls back through its
level (the reset switches are open by then), when R and every falling plate are within 0.5 % of
VSS, when ESE (then EN) crosses 90 % of VDD, and at the resolution.

**The tails' and latches' rows.** The tails' rows are read on copies whose latches are held in
that cycle (SA and SB switched to VSS through 1 ohm). The latches are held in alternate cycles,
so that a held cycle always follows an as-drawn one. Each tails' row covers the as-drawn run's
window; each latches' row is the as-drawn run less the held copy. The line under each table gives
how far the held copy had left the as-drawn run before its window opened.

### 2+ at 0000001 (v = 1, false)

Windows from E falling (ns): reset open 0.12, plates settled 0.85, ESE 90 % 0.98, |SA - SB| = VDD/2 3.34.

| cause | I1 (mV) | I2 (mV) | I1 - I2 (mV) | ideal (mV) | toward the right side (mV) |
|---|---|---|---|---|---|
| level at the end of the precharge (V - VDD) | +9.5 | +1.4 | +8.1 | +0.0 | -8.1 |
| reset opens: RB rises, R's first bump | +5.0 | +4.7 | +0.3 | +0.0 | -0.3 |
| plates fall: I1 6 units, I2 5.5 units on R | -381.6 | -382.3 | +0.7 | -31.2 | -31.9 |
| plates settled, tails off, until ESE falls | +2.7 | -1.0 | +3.6 | +0.0 | -3.6 |
| ESE: the three layer-1 tails turn on (latches held) | -40.0 | -29.4 | -10.6 | +0.0 | +10.6 |
| latches resolve: coupling back through the pairs | -7.5 | -1.0 | -6.5 | +0.0 | +6.5 |
| **I1 - I2 at \|SA - SB\| = VDD/2** | | | **-4.4** | -31.2 | **-26.9** |

Per unit as the plates fall: I1 63.6 mV, I2 69.5 mV (R fell 1074 mV in the window). I1 - I2 as its sense enable falls (90 %): +12.8 mV; the bench's margin (the least s (I1 - I2) from the enable at VDD/2 to the resolution): -15.7 mV. The held copies differ from the as-drawn run by at most 0.59 mV before their windows.

### 6+ at 0111111 (v = 6, true)

Windows from E falling (ns): reset open 0.12, plates settled 0.80, ESE 90 % 0.97, |SA - SB| = VDD/2 2.91.

| cause | I1 (mV) | I2 (mV) | I1 - I2 (mV) | ideal (mV) | toward the right side (mV) |
|---|---|---|---|---|---|
| level at the end of the precharge (V - VDD) | +9.8 | +1.4 | +8.4 | +0.0 | +8.4 |
| reset opens: RB rises, R's first bump | +5.0 | +4.8 | +0.2 | +0.0 | +0.2 |
| plates fall: I1 1 units, I2 1.5 units on R | -62.1 | -101.0 | +38.9 | +31.2 | +7.7 |
| plates settled, tails off, until ESE falls | +2.7 | +0.1 | +2.6 | +0.0 | +2.6 |
| ESE: the three layer-1 tails turn on (latches held) | -103.5 | -37.6 | -65.9 | +0.0 | -65.9 |
| latches resolve: coupling back through the pairs | +0.1 | +0.8 | -0.7 | +0.0 | -0.7 |
| **I1 - I2 at \|SA - SB\| = VDD/2** | | | **-16.5** | +31.2 | **-47.7** |

Per unit as the plates fall: I1 62.1 mV, I2 67.3 mV (R fell 1074 mV in the window). I1 - I2 as its sense enable falls (90 %): +50.1 mV; the bench's margin (the least s (I1 - I2) from the enable at VDD/2 to the resolution): -16.5 mV. The held copies differ from the as-drawn run by at most 1.07 mV before their windows.

### y1 at 0000011 (v = 2, true)

Windows from E falling (ns): reset open 0.12, plates settled 0.84, ESE 90 % 0.98, EN 90 % 2.98, |SA - SB| = VDD/2 5.16.

| cause | I1 (mV) | I2 (mV) | I1 - I2 (mV) | ideal (mV) | toward the right side (mV) |
|---|---|---|---|---|---|
| level at the end of the precharge (V - VDD) | +9.8 | +2.6 | +7.1 | +0.0 | +7.1 |
| reset opens: RB rises, R's first bump | +5.0 | +5.5 | -0.5 | +0.0 | -0.5 |
| plates fall: I1 5 units, I2 1.5 units on R | -317.5 | -105.2 | -212.3 | -218.5 | +6.2 |
| plates settled, tails off, until ESE falls | +2.4 | +0.7 | +1.7 | +0.0 | +1.7 |
| ESE: the three layer-1 tails turn on (latches held) | -52.4 | +4.4 | -56.8 | +0.0 | -56.8 |
| layer-1 latches resolve: coupling back into I1 | -6.0 | +0.0 | -6.0 | +0.0 | -6.0 |
| layer-1 Q plates fall: 4 units (4 by minnick) | +0.0 | -250.7 | +250.7 | +249.7 | +1.0 |
| EN: the two layer-2 tails turn on (latches held) | -47.4 | -59.8 | +12.4 | +0.0 | +12.4 |
| layer-2 latches resolve: coupling back through the pairs | -0.2 | -0.1 | -0.1 | +0.0 | -0.1 |
| **I1 - I2 at \|SA - SB\| = VDD/2** | | | **-3.8** | +31.2 | **-35.0** |

Per unit as the plates fall: I1 63.5 mV, I2 70.2 mV (R fell 1074 mV in the window). I1 - I2 as its sense enable falls (90 %): -16.1 mV; the bench's margin (the least s (I1 - I2) from the enable at VDD/2 to the resolution): -3.8 mV. The held copies differ from the as-drawn run by at most 1.91 mV before their windows.

### y0 at 0000001 (v = 1, true)

Windows from E falling (ns): reset open 0.12, plates settled 0.85, ESE 90 % 0.98, EN 90 % 3.34, |SA - SB| = VDD/2 4.69.

| cause | I1 (mV) | I2 (mV) | I1 - I2 (mV) | ideal (mV) | toward the right side (mV) |
|---|---|---|---|---|---|
| level at the end of the precharge (V - VDD) | +9.5 | +2.7 | +6.8 | +0.0 | +6.8 |
| reset opens: RB rises, R's first bump | +5.0 | +5.6 | -0.6 | +0.0 | -0.6 |
| plates fall: I1 6 units, I2 0.5 units on R | -381.6 | -37.1 | -344.5 | -343.3 | -1.2 |
| plates settled, tails off, until ESE falls | +2.7 | +1.0 | +1.6 | +0.0 | +1.6 |
| ESE: the three layer-1 tails turn on (latches held) | -40.0 | +6.5 | -46.5 | +0.0 | -46.5 |
| layer-1 latches resolve: coupling back into I1 | -7.5 | +0.0 | -7.5 | +0.0 | -7.5 |
| layer-1 Q plates fall: 4 units (6 by minnick) | +0.0 | -278.5 | +278.5 | +374.5 | -96.0 |
| EN: the two layer-2 tails turn on (latches held) | -40.7 | -41.2 | +0.6 | +0.0 | +0.6 |
| layer-2 latches resolve: coupling back through the pairs | +0.6 | +0.9 | -0.3 | +0.0 | -0.3 |
| **I1 - I2 at \|SA - SB\| = VDD/2** | | | **-111.9** | +31.2 | **-143.1** |

Per unit as the plates fall: I1 63.6 mV, I2 74.3 mV (R fell 1074 mV in the window). I1 - I2 as its sense enable falls (90 %): -112.1 mV; the bench's margin (the least s (I1 - I2) from the enable at VDD/2 to the resolution): -115.1 mV. The held copies differ from the as-drawn run by at most 0.59 mV before their windows.

### y0 at 0000111 (v = 3, true)

Windows from E falling (ns): reset open 0.12, plates settled 0.83, ESE 90 % 0.97, EN 90 % 3.23, |SA - SB| = VDD/2 5.02.

| cause | I1 (mV) | I2 (mV) | I1 - I2 (mV) | ideal (mV) | toward the right side (mV) |
|---|---|---|---|---|---|
| level at the end of the precharge (V - VDD) | +10.1 | +2.5 | +7.6 | +0.0 | +7.6 |
| reset opens: RB rises, R's first bump | +5.0 | +5.6 | -0.6 | +0.0 | -0.6 |
| plates fall: I1 4 units, I2 0.5 units on R | -252.9 | -35.7 | -217.2 | -218.5 | +1.3 |
| plates settled, tails off, until ESE falls | +2.3 | +0.9 | +1.4 | +0.0 | +1.4 |
| ESE: the three layer-1 tails turn on (latches held) | -64.3 | +5.1 | -69.4 | +0.0 | -69.4 |
| layer-1 latches resolve: coupling back into I1 | -6.5 | +0.0 | -6.5 | +0.0 | -6.5 |
| layer-1 Q plates fall: 4 units (4 by minnick) | +0.0 | -264.9 | +264.9 | +249.7 | +15.3 |
| EN: the two layer-2 tails turn on (latches held) | -52.4 | -48.4 | -4.0 | +0.0 | -4.0 |
| layer-2 latches resolve: coupling back through the pairs | +0.4 | +0.0 | +0.3 | +0.0 | +0.3 |
| **I1 - I2 at \|SA - SB\| = VDD/2** | | | **-23.3** | +31.2 | **-54.6** |

Per unit as the plates fall: I1 63.2 mV, I2 71.5 mV (R fell 1074 mV in the window). I1 - I2 as its sense enable falls (90 %): -19.7 mV; the bench's margin (the least s (I1 - I2) from the enable at VDD/2 to the resolution): -23.3 mV. The held copies differ from the as-drawn run by at most 2.08 mV before their windows.

### Every gate on the short list

I1 - I2 as each gate's enable crosses VDD/2 and at its resolution (mV; + and - the expected
side). Same run, printed by `fixes --explore --detail ...` with the as-drawn run first:

| vector (v) | 2+: enable / resolved | 4+: enable / resolved | 6+: enable / resolved | y1: enable / resolved | y0: enable / resolved |
|---|---|---|---|---|---|
| 0000000 (0) | - -50 / -55 | - -189 / -183 | - -329 / -317 | - -96 / -101 | - -30 / -37 |
| 0000001 (1) | - +14 / -4 | - -124 / -128 | - -263 / -260 | - -41 / -48 | + -112 / -112 |
| 0000011 (2) | + +77 / +47 | - -61 / -79 | - -200 / -207 | + +2 / -4 | - -62 / -67 |
| 0000111 (3) | + +140 / +96 | - +2 / -32 | - -136 / -157 | + +52 / +40 | + -11 / -23 |
| 0001111 (4) | + +203 / +144 | + +65 / +17 | - -73 / -108 | - -157 / -146 | - -88 / -83 |
| 0011111 (5) | + +265 / +191 | + +127 / +64 | - -11 / -62 | - -104 / -104 | + -37 / -42 |
| 0111111 (6) | + +327 / +240 | + +189 / +110 | + +51 / -17 | + -56 / -63 | - +10 / -2 |
| 1111111 (7) | + +385 / +286 | + +247 / +153 | + +109 / +29 | + -8 / -17 | + -77 / -76 |
| 0000101 (2) | + +76 / +47 | - -62 / -81 | - -202 / -210 | + +2 / -3 | - -62 / -67 |
| 0101010 (3) | + +140 / +96 | - +2 / -32 | - -136 / -157 | + +52 / +41 | + -11 / -23 |

Latest |SA - SB| = VDD/2 after E falls (ns): 2+ 3.34, 4+ 2.64, 6+ 2.91, y1 5.18, y0 5.50; (I1 + I2) / 2 at the enable at 0000000 (V): 2+ 0.676, 4+ 0.746, 6+ 0.815, y1 0.658, y0 0.625.

Between the enable and the resolution, layer 1's I1 - I2 moves by +12 to -99 mV, and the
higher v is, the further it moves: those are the tails' draws. Layer 2's moves by 12 mV or
less, because layer 1's draw came before EN.

### The levels at the end of the precharge

mV over VDD as E starts to fall, every vector of the short list (same run), with I1's highest
level in that precharge:

| vector (v) | I1's peak in the precharge | I1 | I2_G2 | I2_G4 | I2_G6 | I2_Y1 | I2_Y0 |
|---|---|---|---|---|---|---|---|
| 0000000 (0) | +12.6 | +8.0 | +1.3 | +1.4 | +1.4 | +2.0 | +2.1 |
| 0000001 (1) | +109.3 | +9.5 | +1.4 | +1.2 | +1.0 | +2.7 | +2.7 |
| 0000011 (2) | +87.3 | +9.8 | +1.5 | +1.3 | +1.1 | +2.6 | +2.5 |
| 0000111 (3) | +68.4 | +10.1 | +1.5 | +1.4 | +1.2 | +2.7 | +2.5 |
| 0001111 (4) | +50.3 | +10.3 | +1.5 | +1.5 | +1.3 | +2.6 | +2.5 |
| 0011111 (5) | +29.6 | +9.9 | +1.5 | +1.5 | +1.4 | +2.1 | +2.2 |
| 0111111 (6) | +26.3 | +9.8 | +1.4 | +1.5 | +1.4 | +2.1 | +2.2 |
| 1111111 (7) | +23.5 | +9.6 | +1.4 | +1.5 | +1.5 | +2.1 | +2.2 |
| 0000101 (2) | +21.6 | +9.2 | +1.3 | +1.5 | +1.4 | +2.0 | +2.0 |
| 0101010 (3) | +68.2 | +10.1 | +1.5 | +1.4 | +1.2 | +2.6 | +2.5 |

The same with a 4 ns precharge (copy `precharge4`, the evaluation as long):

| vector (v) | I1's peak in the precharge | I1 | I2_G2 | I2_G4 | I2_G6 | I2_Y1 | I2_Y0 |
|---|---|---|---|---|---|---|---|
| 0000000 (0) | +13.3 | +4.6 | +0.7 | +0.8 | +0.8 | +1.0 | +1.0 |
| 0000001 (1) | +104.8 | +4.9 | +0.8 | +0.7 | +0.6 | +1.2 | +1.2 |
| 0000011 (2) | +85.6 | +5.1 | +0.8 | +0.7 | +0.6 | +1.2 | +1.2 |
| 0000111 (3) | +63.4 | +5.2 | +0.8 | +0.8 | +0.7 | +1.2 | +1.2 |
| 0001111 (4) | +45.1 | +5.3 | +0.8 | +0.8 | +0.7 | +1.2 | +1.2 |
| 0011111 (5) | +27.2 | +5.2 | +0.8 | +0.8 | +0.8 | +1.0 | +1.1 |
| 0111111 (6) | +24.4 | +5.1 | +0.8 | +0.8 | +0.8 | +1.1 | +1.1 |
| 1111111 (7) | +21.9 | +5.1 | +0.8 | +0.8 | +0.8 | +1.1 | +1.1 |
| 0000101 (2) | +19.8 | +4.9 | +0.7 | +0.8 | +0.8 | +1.0 | +1.0 |
| 0101010 (3) | +63.3 | +5.2 | +0.8 | +0.8 | +0.7 | +1.2 | +1.1 |

Through the end of the precharge of 0000001, as drawn:

| before E falls (ns) | I1 - VDD (mV) | I2_G2 - VDD (mV) | I2_Y0 - VDD (mV) | cs of 2+ (V) | cs of 4+ (V) | cs of 6+ (V) | cs of y1 (V) | cs of y0 (V) |
|---|---|---|---|---|---|---|---|---|
| 2.0 | +45.9 | +32.7 | +54.3 | 0.727 | 0.740 | 0.747 | 0.666 | 0.662 |
| 1.5 | +30.6 | +11.7 | +22.5 | 0.742 | 0.754 | 0.762 | 0.699 | 0.698 |
| 1.0 | +20.8 | +4.7 | +9.8 | 0.756 | 0.766 | 0.772 | 0.725 | 0.723 |
| 0.5 | +14.0 | +2.4 | +4.8 | 0.768 | 0.776 | 0.782 | 0.744 | 0.743 |
| 0.0 | +9.5 | +1.4 | +2.7 | 0.779 | 0.785 | 0.790 | 0.760 | 0.759 |

### Each node's step a unit

The step is the node's fall while R and the plates fall, divided by the units whose plate
fell and scaled to a plate swing of VDD. C is the node capacitance that step implies, with Cu
the cap_cmim unit measured on its own at slow: 4.758 fF, and 2.367 fF for the half (same
command):

| node | plates | step a unit (mV) | least .. greatest (mV) | C = Cu VDD / step (fF) | in units of Cu |
|---|---|---|---|---|---|
| I1 | X (inputs at 0) | 63.1 | 62.1 .. 63.7 | 81.4 | 17.11 |
| I2_G2 | R (5.5 units) | 69.4 | 68.5 .. 70.1 | 74.1 | 15.57 |
| I2_G4 | R (3.5 units) | 69.5 | 68.1 .. 70.5 | 74.0 | 15.55 |
| I2_G6 | R (1.5 units) | 69.8 | 66.8 .. 71.8 | 73.6 | 15.47 |
| I2_Y1 | R (1.5 units) | 69.7 | 66.9 .. 71.9 | 73.7 | 15.50 |
| I2_Y0 | R (0.5 units) | 71.1 | 63.3 .. 77.0 | 72.3 | 15.19 |
| I2_Y1 | Q of layer 1 (the units that fell) | 64.9 | 62.2 .. 70.0 | 79.1 | 16.63 |
| I2_Y0 | Q of layer 1 (the units that fell) | 67.0 | 64.1 .. 69.6 | 76.7 | 16.11 |

The I2 networks step 10 to 13 % more a unit than I1. Their 6.5 units of ballast stand for less
than the four extra pairs that I1 carries while the tails are off. On I2_Y the Q plates, which
fall after the layer-1 tails have turned on, step 64.9 and 67.0 mV a unit.

### The tails' steps

The first 0.6 ns after ESE (layer 1) and after EN (layer 2) on the held copies, in mV; in
brackets, the fall of that gate's cs. "layer-1 true" lists the layer-1 gates that minnick makes
true.

| vector (v) | layer-1 true | I1 at ESE | I2_G2 (its cs) | I2_G4 (its cs) | I2_G6 (its cs) | I1 at EN | I2_Y1 (its cs) | I2_Y0 (its cs) |
|---|---|---|---|---|---|---|---|---|
| 0000000 (0) | - | -31.5 | -28.7 (-277) | -35.4 (-237) | -38.7 (-212) | -36.6 | -32.1 (-350) | -38.2 (-380) |
| 0000001 (1) | - | -39.3 | -25.4 (-273) | -34.5 (-248) | -39.4 (-222) | -33.9 | -29.4 (-334) | -34.8 (-338) |
| 0000011 (2) | 2 | -48.5 | -21.9 (-271) | -32.4 (-251) | -39.4 (-228) | -39.9 | -54.7 (-331) | -45.2 (-335) |
| 0000111 (3) | 2 | -58.8 | -18.5 (-265) | -29.1 (-250) | -38.4 (-231) | -44.7 | -52.3 (-316) | -42.8 (-322) |
| 0001111 (4) | 24 | -70.0 | -15.6 (-260) | -25.4 (-249) | -36.3 (-231) | -29.3 | -39.8 (-251) | -35.4 (-279) |
| 0011111 (5) | 24 | -80.9 | -13.8 (-258) | -21.5 (-249) | -33.2 (-229) | -35.0 | -35.9 (-247) | -38.5 (-271) |
| 0111111 (6) | 246 | -90.5 | -12.7 (-255) | -17.9 (-251) | -29.3 (-230) | -38.7 | -33.7 (-248) | -37.6 (-264) |
| 1111111 (7) | 246 | -98.5 | -12.1 (-250) | -15.2 (-250) | -25.3 (-231) | -37.0 | -31.2 (-235) | -38.4 (-229) |
| 0000101 (2) | 2 | -48.1 | -22.0 (-272) | -32.2 (-246) | -38.9 (-221) | -40.0 | -54.9 (-331) | -45.3 (-336) |
| 0101010 (3) | 2 | -58.8 | -18.4 (-264) | -29.0 (-249) | -38.4 (-230) | -44.7 | -52.3 (-315) | -42.8 (-322) |

### The isolating copies

The bench's margin of each case (mV) on copies that hold one cause ideal (same command). In a
one-pair copy only the judged gate's row counts, because the other gates' pairs see an I1 that
no longer carries their draw. The one-pair copies' U is 68 to 69 mV, so their ideal half unit
is about 34 mV.

| case | asdrawn | idealq | onepair_2p | onepair_6p | onepair_y1_idealq | onepair_y0_idealq |
|---|---|---|---|---|---|---|
| 2+ at 0000001 (v = 1) | -15.7 | -14.4 | +28.4 | +10.7 | -4.7 | -5.5 |
| 6+ at 0111111 (v = 6) | -16.5 | -16.2 | +13.8 | +27.6 | +34.7 | +36.2 |
| y1 at 0000011 (v = 2) | -3.8 | -3.9 | -13.9 | +6.9 | +29.2 | +34.0 |
| y0 at 0000001 (v = 1) | -115.1 | +8.1 | -1.5 | +17.1 | +33.8 | +29.5 |
| y0 at 0000111 (v = 3) | -23.3 | -23.5 | -13.8 | +6.3 | +24.8 | +29.0 |

- asdrawn: cells/ as drawn
- held_2p_4p_6p_y1_y0_odd: latches of 2+, 4+, 6+, y1, y0 held (SA and SB switched to VSS) in the odd cycles
- held_2p_4p_6p_y1_y0_even: latches of 2+, 4+, 6+, y1, y0 held (SA and SB switched to VSS) in the even cycles
- held_y1_y0_odd: latches of y1, y0 held (SA and SB switched to VSS) in the odd cycles
- held_y1_y0_even: latches of y1, y0 held (SA and SB switched to VSS) in the even cycles
- idealq: layer 2's Q plates ideal (minnick's decision, falling as the layer-1 gate resolves)
- onepair_2p: only 2+'s pair on I1, the other four on an ideal copy of I1; 6.5 units of ballast on I1
- onepair_6p: only 6+'s pair on I1, the other four on an ideal copy of I1; 6.5 units of ballast on I1
- onepair_y1_idealq: only y1's pair on I1, the other four on an ideal copy of I1; 6.5 units of ballast on I1; layer 2's Q plates ideal (minnick's decision, falling as the layer-1 gate resolves)
- onepair_y0_idealq: only y0's pair on I1, the other four on an ideal copy of I1; 6.5 units of ballast on I1; layer 2's Q plates ideal (minnick's decision, falling as the layer-1 gate resolves)

Every gate on the short list for the same copies (U: the bench's unit of each copy; the held
copies decide nothing in their held cycles and are left out):

| variant | MIM units | U (mV) | wrong output bits | 2+: wrong / least (mV) | 4+: wrong / least (mV) | 6+: wrong / least (mV) | y1: wrong / least (mV) | y0: wrong / least (mV) |
|---|---|---|---|---|---|---|---|---|
| asdrawn | 74.5 | 62.4 | 9 | 1 / -15.7 | 0 / -3.7 | 1 / -16.5 | 4 / -62.7 | 5 / -115.1 |
| idealq | 74.5 | 62.5 | 8 | 1 / -14.4 | 0 / -2.9 | 1 / -16.2 | 4 / -57.7 | 4 / -79.0 |
| onepair_2p | 81 | 69.4 | 1 | 0 / +28.4 | 0 / +21.1 | 0 / +13.8 | 0 / -24.0 | 1 / -32.5 |
| onepair_6p | 81 | 68.3 | 0 | 0 / +10.7 | 0 / +17.7 | 0 / +27.6 | 0 / -8.5 | 0 / -19.1 |
| onepair_y1_idealq | 81 | 68.1 | 2 | 1 / -4.7 | 2 / -4.5 | 0 / -4.4 | 0 / +27.5 | 0 / +20.4 |
| onepair_y0_idealq | 81 | 67.8 | 2 | 1 / -5.5 | 2 / -4.5 | 0 / -5.3 | 0 / +32.2 | 0 / +26.4 |

## 2. y0 at v = 1

y0 is true at 0000001 (count 001). Its I2 holds 0.5 unit on R and 2 units on each layer-1 Q.
At v = 1 minnick makes every layer-1 gate false, so all six Q units should fall. But 2+
decides true at 0000001 (its budget opens section 1), so Q_G2 stays high. In y0's budget at
0000001, I2_Y0 falls 278.5 mV on the four units that do fall, against 374.5 mV for six at U:
-96.0 mV. The other terms are those of every layer-2 decision. Layer 1's tails draw
46.5 mV more from I1 than from I2_Y0, layer 1's latches couple 7.5 mV more out of I1, and the
precharge level gives back 6.8 mV. With the Q plates driven by ideal sources (copy `idealq`),
each falling as its layer-1 gate resolves but with minnick's value, y0 at 0000001 is +8.1 mV.
With only y0's pair on I1 as well (`onepair_y0_idealq`), it is +29.5 mV.

## 3. Fixes

### One change each

`python3 scripts/cnt73_bias.py fixes --header build/hdr/slow.spice`: runs `slow_VARIANT_10`. MIM units counts
every network's units (74.5 as drawn); U is the bench's unit of the copy.

| variant | MIM units | U (mV) | wrong output bits | 2+: wrong / least (mV) | 4+: wrong / least (mV) | 6+: wrong / least (mV) | y1: wrong / least (mV) | y0: wrong / least (mV) |
|---|---|---|---|---|---|---|---|---|
| asdrawn | 74.5 | 62.4 | 9 | 1 / -15.7 | 0 / -3.7 | 1 / -16.5 | 4 / -62.7 | 5 / -115.1 |
| ballast7.5 | 79.5 | 62.3 | 9 | 0 / +6.3 | 0 / +4.8 | 1 / -21.4 | 4 / -67.2 | 5 / -78.2 |
| ballast8 | 82 | 62.2 | 9 | 0 / +16.3 | 0 / -1.0 | 1 / -23.6 | 4 / -69.2 | 5 / -78.6 |
| dummies8 | 42 | 59.7 | 16 | 1 / -16.6 | 2 / -10.5 | 1 / -5.0 | 5 / -58.6 | 9 / -36.5 |
| dummies5 | 42 | 60.6 | 14 | 2 / -70.5 | 2 / -37.5 | 1 / -12.2 | 6 / -67.1 | 7 / -50.6 |
| pair_l025_b4 | 62 | 73.3 | 6 | 1 / -32.2 | 0 / -5.3 | 0 / +2.9 | 1 / -36.4 | 5 / -114.6 |
| pair_4f_b4 | 62 | 88.5 | 9 | 0 / +23.3 | 0 / +3.1 | 1 / -20.2 | 3 / -66.8 | 6 / -77.0 |
| tail_l1.2 | 74.5 | 63.4 | 6 | 1 / -13.4 | 0 / -2.6 | 0 / -1.2 | 4 / -35.7 | 6 / -105.5 |
| precharge4 | 74.5 | 63.7 | 9 | 0 / -3.6 | 0 / +5.5 | 1 / -25.9 | 4 / -72.0 | 5 / -87.5 |
| latelatch | 74.5 | 65.8 | 9 | 1 / -13.6 | 0 / +16.7 | 0 / -4.3 | 4 / -49.2 | 5 / -109.4 |
| latelatch2 | 74.5 | 62.2 | 9 | 1 / -17.5 | 0 / -5.4 | 1 / -15.3 | 4 / -62.3 | 5 / -111.5 |
| l2tails_ese | 74.5 | 62.6 | 12 | 0 / -11.7 | 1 / -25.5 | 1 / -56.2 | 5 / -83.4 | 6 / -76.8 |
| tails_vdd | 74.5 | 43.6 | 15 | 2 / -99.5 | 4 / -55.1 | 1 / -3.6 | 6 / -117.6 | 5 / -56.3 |
| tails_rb | 74.5 | 72.4 | 12 | 0 / +0.8 | 1 / -28.0 | 2 / -60.8 | 7 / -78.4 | 4 / -47.6 |
| ese_4p05_6p1 | 74.5 | 62.3 | 13 | 1 / -19.3 | 2 / -38.0 | 1 / -55.6 | 6 / -214.7 | 5 / -179.4 |
| bylayer | 65 | 83.3 | 6 | 0 / +7.4 | 1 / -19.0 | 1 / -46.4 | 1 / -243.0 | 4 / -154.4 |
| unshared | 70 | 120.0 | 3 | 0 / +45.7 | 0 / +45.5 | 0 / +42.0 | 2 / +43.2 | 2 / +40.0 |

The five failing cases (the bench's margin, mV):

| variant | 2+ at 0000001 | 6+ at 0111111 | y1 at 0000011 | y0 at 0000001 | y0 at 0000111 |
|---|---|---|---|---|---|
| asdrawn | -15.7 | -16.5 | -3.8 | -115.1 | -23.3 |
| ballast7.5 | +6.3 | -21.4 | -21.4 | -13.5 | -37.4 |
| ballast8 | +16.3 | -23.6 | -29.4 | -23.2 | -43.8 |
| dummies8 | -16.6 | +24.7 | +54.2 | -19.6 | -21.9 |
| dummies5 | -70.5 | +45.8 | +92.4 | +1.8 | -18.0 |
| pair_l025_b4 | -32.2 | +2.9 | +26.3 | -114.6 | +2.6 |
| pair_4f_b4 | +39.7 | -20.2 | -17.1 | -9.0 | -33.7 |
| tail_l1.2 | -13.4 | -1.2 | +7.7 | -105.5 | -8.7 |
| precharge4 | -3.6 | -25.9 | -13.0 | -1.1 | -32.9 |
| latelatch | -13.6 | -4.3 | +0.7 | -109.4 | -18.3 |
| latelatch2 | -17.5 | -15.3 | -3.4 | -111.5 | -23.0 |
| l2tails_ese | -11.7 | -56.2 | -9.1 | +6.3 | -25.3 |
| tails_vdd | -99.5 | +31.4 | -114.5 | +6.4 | -14.5 |
| tails_rb | +34.5 | -60.8 | -14.4 | -0.4 | -30.7 |
| ese_4p05_6p1 | -19.3 | +42.4 | -6.5 | -118.0 | -145.5 |
| bylayer | +45.1 | -46.4 | +15.3 | +15.7 | +0.5 |
| unshared | +45.7 | +42.0 | +48.4 | +47.1 | +46.7 |

- asdrawn: cells/ as drawn
- ballast7.5: 7.5 units of ballast on every I2 (as drawn 6.5)
- ballast8: 8 units of ballast on every I2 (as drawn 6.5)
- dummies8: 8 dummy fingers (0.75 um / 0.5 um) on each foreign I2 in every sense amplifier, S and D on its cs; no I2 ballast (leaf layout: sttl_sense and sttl_sense_i2: 4 x 8 new devices and four new pins)
- dummies5: 5 dummy fingers (0.75 um / 0.5 um) on each foreign I2 in every sense amplifier, S and D on its cs; no I2 ballast (leaf layout: sttl_sense and sttl_sense_i2: 4 x 5 new devices and four new pins)
- pair_l025_b4: pair l = 0.25 um (half the gate area); ballast 4 units (leaf layout: sttl_sense and sttl_sense_i2: the pair M10, M11 l = 0.25 um)
- pair_4f_b4: pair of 4 fingers (half the gate area); ballast 4 units (leaf layout: sttl_sense and sttl_sense_i2: the pair M10, M11 of 4 fingers)
- tail_l1.2: tail M12 l = 1.2 um (as drawn 0.6 um) (leaf layout: sttl_sense and sttl_sense_i2: M12 l = 1.2 um)
- precharge4: precharge 4 ns (as drawn 3 ns), the same evaluation time
- latelatch: layer 1's latch enable (E pin) on ESL, ESE through an added sttl_phase (its ES output); tails on ESB as drawn; margins from ESL
- latelatch2: layer 2's latch enable (E pin) on ENL, EN through an added sttl_phase (its ES output); tails on ENB as drawn; margins from ENL
- l2tails_ese: layer 2's tails on ESB (with layer 1's); its latches on EN as drawn
- tails_vdd: every tail always on (EB on VDD)
- tails_rb: every tail on from the reset's opening (EB on RB)
- ese_4p05_6p1: ballast moved onto ESE: 4+ 0.5 unit, 6+ 1 unit (I2 steps down as the layer-1 tails turn on)
- bylayer: layer 2 on an input network of its own; I2 ballast 4 units on layer 1, 2 on layer 2
- unshared: an input network of its own for every gate (5 x 7 units), each reset by its gate (sttl_sense); no I2 ballast

The wrong verdicts of `unshared`:

- unshared: y1 at 0000000 (v = 0): Q is 0.3627 V at the end of the evaluation, not 0
- unshared: y1 at 0000001 (v = 1): Q is 1.051 V at the end of the evaluation, not 0; |SA - SB| never reaches VDD/2
- unshared: y0 at 0000000 (v = 0): Q is 1.08 V at the end of the evaluation, not 0; |SA - SB| never reaches VDD/2
- unshared: y0 at 0000001 (v = 1): QB is 1.081 V at the end of the evaluation, not 0; |SA - SB| never reaches VDD/2

What they show:

- **More ballast** (7.5 or 8 units) mends 2+'s gain error (+16.3 mV with 8 units) but costs 6+
  and y1 (-23.6 and -69.2 mV). y0's least rises to -78.6 mV only because 2+ now decides right.
  No single ballast centres all five gates.
- **Dummy devices** (design review S1's remedy, as scripts/cnt73_probe.py's `--dummies` draws
  them) over-correct. With 8 fingers, 4+ at 0000000 moves from -202 to -108 mV between its
  enable and its resolution (`fixes --detail`, below). A dummy with its source and drain on cs
  is in triode, so its whole channel takes charge, and that charge follows its own I2's level
  rather than I1's. This was not separated further.
- **Less gate area on the pair** (`pair_l025_b4`) or **a weaker tail** (`tail_l1.2`) reduce the
  draws: 6+ at v = 6 goes from -16.5 to +2.9 and to -1.2 mV. Both still leave 6 wrong output bits.
- **Releasing a layer's latches later.** With the latches released about 0.9 ns after their
  tails (`latelatch`, `latelatch2`), I1 - I2 stays still from the latch enable to the resolution,
  because the draw is over before the latch starts. The offsets the draws make remain, and need
  the trims below.
- **Turning the tails on earlier** (`tails_vdd`, `tails_rb`) also keeps I1 - I2 still within the
  window. But with the pairs conducting while the plates fall, the offsets grow: 2+ at v = 1
  sits at +98 mV (`tails_vdd`) and 6+ at v = 6 at -61 mV (`tails_rb`) (tables below).
- **Separate input networks.** A second input network for layer 2 (`bylayer`) takes layer 1's
  draw off layer 2's I1. One network for every gate (`unshared`) removes every foreign draw
  (least margins +40 to +46 mV), but it raises U to 120 mV. At 0000000 layer 2's common mode
  is 0.30 to 0.35 V, and y1 and y0 do not resolve at v = 0 and 1.

I1 - I2 at the enable and at the resolution for four of them, at slow
(`fixes --detail --only dummies8 tails_vdd tails_rb unshared`). dummies8:

| vector (v) | 2+: enable / resolved | 4+: enable / resolved | 6+: enable / resolved | y1: enable / resolved | y0: enable / resolved |
|---|---|---|---|---|---|
| 0000000 (0) | - -84 / -25 | - -202 / -108 | - -303 / -190 | - -18 / -5 | - +27 / +34 |
| 0000001 (1) | - -25 / +16 | - -141 / -67 | - -236 / -144 | - +21 / +27 | + -19 / -9 |
| 0000011 (2) | + +35 / +54 | - -82 / -28 | - -176 / -103 | + +54 / +61 | - +18 / +25 |
| 0000111 (3) | + +93 / +94 | - -23 / +10 | - -119 / -65 | + -58 / -43 | + -22 / -13 |
| 0001111 (4) | + +149 / +135 | + +32 / +46 | - -65 / -29 | - -21 / -12 | - +14 / +19 |
| 0011111 (5) | + +200 / +176 | + +83 / +81 | - -17 / +5 | - +10 / +16 | + -25 / -14 |
| 0111111 (6) | + +245 / +217 | + +127 / +116 | + +25 / +37 | + +43 / +45 | - +7 / +15 |
| 1111111 (7) | + +286 / +256 | + +167 / +150 | + +62 / +68 | + +74 / +72 | + +37 / +41 |
| 0000101 (2) | + +34 / +54 | - -83 / -28 | - -181 / -104 | + +56 / +62 | - +19 / +26 |
| 0101010 (3) | + +93 / +95 | - -23 / +10 | - -120 / -65 | + -58 / -42 | + -22 / -13 |

tails_vdd:

| vector (v) | 2+: enable / resolved | 4+: enable / resolved | 6+: enable / resolved | y1: enable / resolved | y0: enable / resolved |
|---|---|---|---|---|---|
| 0000000 (0) | - +48 / +47 | - -79 / -78 | - -204 / -202 | - +21 / +26 | - -38 / -37 |
| 0000001 (1) | - +96 / +98 | - -30 / -34 | - -153 / -152 | - +64 / +73 | + +6 / +9 |
| 0000011 (2) | + +139 / +141 | - +12 / +11 | - -110 / -109 | + -113 / -114 | - -52 / -54 |
| 0000111 (3) | + +179 / +182 | - +52 / +54 | - -70 / -69 | + -71 / -74 | + -11 / -14 |
| 0001111 (4) | + +218 / +221 | + +89 / +92 | - -33 / -33 | - -35 / -38 | - +24 / +24 |
| 0011111 (5) | + +252 / +256 | + +123 / +127 | - +1 / +3 | - +2 / +3 | + -55 / -56 |
| 0111111 (6) | + +284 / +289 | + +154 / +158 | + +31 / +36 | + +35 / +33 | - -22 / -26 |
| 1111111 (7) | + +315 / +318 | + +184 / +187 | + +61 / +64 | + +64 / +62 | + +7 / +5 |
| 0000101 (2) | + +135 / +138 | - +9 / +7 | - -114 / -113 | + -116 / -118 | - -55 / -57 |
| 0101010 (3) | + +179 / +182 | - +52 / +54 | - -70 / -70 | + -71 / -74 | + -12 / -15 |

tails_rb:

| vector (v) | 2+: enable / resolved | 4+: enable / resolved | 6+: enable / resolved | y1: enable / resolved | y0: enable / resolved |
|---|---|---|---|---|---|
| 0000000 (0) | - -87 / -88 | - -221 / -217 | - -354 / -351 | - -107 / -108 | - -43 / -43 |
| 0000001 (1) | - -38 / -49 | - -167 / -164 | - -299 / -297 | - -62 / -64 | + -0 / -0 |
| 0000011 (2) | + +13 / +1 | - -114 / -113 | - -245 / -242 | + -14 / -11 | - -75 / -74 |
| 0000111 (3) | + +61 / +60 | - -65 / -67 | - -193 / -192 | + +28 / +33 | + -31 / -30 |
| 0001111 (4) | + +107 / +108 | + -19 / -28 | - -145 / -145 | - +69 / +78 | - +11 / +14 |
| 0011111 (5) | + +152 / +152 | + +25 / +20 | - -100 / -102 | - -108 / -110 | + -45 / -48 |
| 0111111 (6) | + +195 / +195 | + +67 / +65 | + -58 / -61 | + -65 / -68 | - -4 / -6 |
| 1111111 (7) | + +238 / +237 | + +107 / +107 | + -18 / -22 | + -25 / -28 | + +35 / +35 |
| 0000101 (2) | + +17 / +7 | - -112 / -111 | - -244 / -242 | + -12 / -8 | - -72 / -71 |
| 0101010 (3) | + +62 / +60 | - -65 / -67 | - -193 / -191 | + +28 / +34 | + -31 / -30 |

### Combinations

`python3 scripts/cnt73_bias.py fixes --explore --header build/hdr/slow.spice`, and the same with
`--corner typ --header build/hdr/typ.spice`: runs `slow_VARIANT_10` and `typ_VARIANT_10`. The copies whose
latches are released late are judged from their latch enables (ESL, ENL) as the gates' sense
enables, and their U includes the tails' draw, since I1 is read at the latch enable.

At slow:

| variant | MIM units | U (mV) | wrong output bits | 2+: wrong / least (mV) | 4+: wrong / least (mV) | 6+: wrong / least (mV) | y1: wrong / least (mV) | y0: wrong / least (mV) |
|---|---|---|---|---|---|---|---|---|
| asdrawn | 74.5 | 62.4 | 9 | 1 / -15.7 | 0 / -3.7 | 1 / -16.5 | 4 / -62.7 | 5 / -115.1 |
| latelatch_tail12 | 74.5 | 65.2 | 6 | 1 / -14.5 | 0 / +11.5 | 0 / +8.3 | 2 / -29.7 | 6 / -100.7 |
| late_bylayer_trimA | 65 | 89.1 | 0 | 0 / +2.7 | 0 / +12.2 | 0 / +21.6 | 0 / -18.0 | 0 / -18.8 |
| late12_bylayer_trimA | 65 | 89.1 | 0 | 0 / +2.7 | 0 / +12.2 | 0 / +21.5 | 0 / +20.1 | 0 / +5.0 |
| late12_bylayer_trimF | 64 | 90.0 | 1 | 0 / +27.7 | 0 / +14.7 | 0 / +24.0 | 0 / +20.1 | 1 / +5.1 |
| late12_bylayer3_trimF | 73 | 90.0 | 0 | 0 / +28.5 | 0 / +14.7 | 0 / +24.0 | 0 / +17.4 | 0 / +5.1 |
| late_trimD | 74.5 | 66.3 | 0 | 0 / +21.2 | 0 / +21.1 | 0 / +22.5 | 0 / +2.8 | 0 / +11.2 |
| late12_trimD | 74.5 | 66.0 | 0 | 0 / +19.0 | 0 / +18.5 | 0 / +20.5 | 0 / +3.7 | 0 / +11.5 |
| late12_trimE | 73.5 | 66.2 | 0 | 0 / +20.3 | 0 / +20.0 | 0 / +10.9 | 0 / +13.1 | 0 / +9.3 |

| variant | 2+ at 0000001 | 6+ at 0111111 | y1 at 0000011 | y0 at 0000001 | y0 at 0000111 |
|---|---|---|---|---|---|
| asdrawn | -15.7 | -16.5 | -3.8 | -115.1 | -23.3 |
| latelatch_tail12 | -14.5 | +8.3 | +11.8 | -100.7 | -4.2 |
| late_bylayer_trimA | +59.4 | +21.6 | +59.8 | +61.5 | +46.7 |
| late12_bylayer_trimA | +59.4 | +21.5 | +61.6 | +62.5 | +48.5 |
| late12_bylayer_trimF | +27.7 | +35.2 | +61.6 | +62.6 | +48.5 |
| late12_bylayer3_trimF | +28.5 | +35.2 | +48.6 | +48.1 | +39.0 |
| late_trimD | +21.2 | +23.3 | +30.9 | +12.6 | +11.7 |
| late12_trimD | +19.0 | +25.5 | +31.4 | +12.7 | +12.1 |
| late12_trimE | +20.3 | +34.4 | +31.6 | +12.3 | +11.6 |

At typ:

| variant | MIM units | U (mV) | wrong output bits | 2+: wrong / least (mV) | 4+: wrong / least (mV) | 6+: wrong / least (mV) | y1: wrong / least (mV) | y0: wrong / least (mV) |
|---|---|---|---|---|---|---|---|---|
| asdrawn | 74.5 | 66.4 | 9 | 1 / -22.4 | 0 / -1.2 | 1 / -34.0 | 4 / -87.7 | 5 / -124.9 |
| latelatch_tail12 | 74.5 | 70.4 | 8 | 1 / -14.6 | 0 / +22.9 | 1 / -13.7 | 2 / -59.6 | 6 / -107.8 |
| late_bylayer_trimA | 65 | 96.6 | 0 | 0 / +7.1 | 0 / +5.0 | 0 / +4.6 | 0 / -14.9 | 0 / -14.6 |
| late12_bylayer_trimA | 65 | 96.6 | 0 | 0 / +7.1 | 0 / +5.0 | 0 / +4.6 | 0 / +27.9 | 0 / +13.2 |
| late12_bylayer_trimF | 64 | 97.7 | 0 | 0 / +20.8 | 0 / +19.6 | 0 / +19.1 | 0 / +27.8 | 0 / +13.1 |
| late12_bylayer3_trimF | 73 | 97.7 | 0 | 0 / +21.6 | 0 / +19.7 | 0 / +19.1 | 0 / +26.1 | 0 / +13.3 |
| late_trimD | 74.5 | 72.7 | 4 | 0 / +16.1 | 0 / +7.2 | 0 / -1.2 | 1 / -20.3 | 3 / -14.7 |
| late12_trimD | 74.5 | 72.6 | 2 | 0 / +17.3 | 0 / +8.3 | 0 / -0.2 | 1 / -19.9 | 1 / -14.4 |
| late12_trimE | 73.5 | 72.8 | 4 | 0 / +15.7 | 0 / +6.5 | 0 / +9.5 | 0 / +11.3 | 4 / -17.1 |

| variant | 2+ at 0000001 | 6+ at 0111111 | y1 at 0000011 | y0 at 0000001 | y0 at 0000111 |
|---|---|---|---|---|---|
| asdrawn | -22.4 | -34.0 | -6.1 | -124.9 | -32.4 |
| latelatch_tail12 | -14.6 | -13.7 | +12.3 | -107.8 | -12.5 |
| late_bylayer_trimA | +52.7 | +4.6 | +55.5 | +59.9 | +37.2 |
| late12_bylayer_trimA | +52.7 | +4.6 | +56.1 | +60.4 | +37.9 |
| late12_bylayer_trimF | +20.8 | +19.1 | +56.2 | +60.4 | +37.9 |
| late12_bylayer3_trimF | +21.6 | +19.1 | +43.0 | +44.7 | +29.6 |
| late_trimD | +28.0 | -1.2 | +27.8 | +12.7 | +1.1 |
| late12_trimD | +27.0 | -0.2 | +28.3 | +13.1 | +1.4 |
| late12_trimE | +28.5 | +9.5 | +27.9 | +12.6 | +0.4 |

- asdrawn: cells/ as drawn
- latelatch_tail12: latelatch and tail_l1.2 (leaf layout: sttl_sense and sttl_sense_i2: M12 l = 1.2 um)
- late_bylayer_trimA: latelatch, bylayer; R trims 4+ +0.5, 6+ +1, y1 +0.5, y0 +0.5
- late12_bylayer_trimA: latelatch, latelatch2, bylayer; R trims 4+ +0.5, 6+ +1, y1 +0.5, y0 +0.5
- late12_bylayer_trimF: latelatch, latelatch2, bylayer; R trims 2+ +0.5, 4+ +1, 6+ +1, y1 +0.5, y0 +0.5; 6+'s ballast -1 unit
- late12_bylayer3_trimF: latelatch, latelatch2, bylayer with 3 units of ballast on I1_L2 and 5 on layer 2's I2; R trims 2+ +0.5, 4+ +1, 6+ +1, y1 +0.5, y0 +0.5; 6+'s ballast -1 unit
- late_trimD: latelatch; R trims 2+ -0.5, 6+ +0.5, y1 +1, y0 +1.5; y1's Q_G4 4 -> 3.5, y0's Q weights 2 -> 1.5
- late12_trimD: latelatch, latelatch2; R trims 2+ -0.5, 6+ +0.5, y1 +1, y0 +1.5; y1's Q_G4 4 -> 3.5, y0's Q weights 2 -> 1.5
- late12_trimE: latelatch, latelatch2; R trims 2+ -0.5, 6+ +0.5, y1 +1.5, y0 +1.5; y1's Q_G4 4 -> 3, y0's Q weights 2 -> 1.5; 6+'s ballast -1 unit

Wrong verdicts at slow:

- latelatch_tail12: 2+ at 0000001 (v = 1): Q is 1.08 V at the end of the evaluation, not 0; QB is 7.039e-06 V at the end of the evaluation, not 1; QB dips to -3.375e-06 V in the evaluation; EN falls 4026.5 ps after E, before Q, which does not fall
- latelatch_tail12: y1 at 0000011 (v = 2): QB is 0.1319 V at the end of the evaluation, not 0; |SA - SB| never reaches VDD/2
- latelatch_tail12: y1 at 0111111 (v = 6): Q is 0.0004128 V at the end of the evaluation, not 1; QB is 1.08 V at the end of the evaluation, not 0; Q dips to 0.0004128 V in the evaluation
- latelatch_tail12: y0 at 0000000 (v = 0): Q is 0.5939 V at the end of the evaluation, not 0
- latelatch_tail12: y0 at 0000001 (v = 1): Q is 0.0005278 V at the end of the evaluation, not 1; QB is 1.08 V at the end of the evaluation, not 0; Q dips to 0.0005278 V in the evaluation
- latelatch_tail12: y0 at 0000111 (v = 3): QB is 1.078 V at the end of the evaluation, not 0; |SA - SB| never reaches VDD/2
- latelatch_tail12: and 3 more
- late12_bylayer_trimF: y0 at 0000000 (v = 0): Q is 0.1772 V at the end of the evaluation, not 0

and at typ:

- latelatch_tail12: 2+ at 0000001 (v = 1): Q is 1.2 V at the end of the evaluation, not 0; QB is 1.415e-05 V at the end of the evaluation, not 1; QB dips to -0.0003053 V in the evaluation; EN falls 2317.7 ps after E, before Q, which does not fall
- latelatch_tail12: 6+ at 0111111 (v = 6): Q is 4.046e-06 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.001846 V in the evaluation; EN falls 2329.4 ps after E, before QB, which does not fall
- latelatch_tail12: y1 at 0111111 (v = 6): Q is -6.377e-06 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.0003601 V in the evaluation
- latelatch_tail12: y1 at 1111111 (v = 7): Q is 5.759e-06 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.0001094 V in the evaluation
- latelatch_tail12: y0 at 0000001 (v = 1): Q is -3.096e-06 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.0002424 V in the evaluation
- latelatch_tail12: y0 at 0000111 (v = 3): Q is -7.919e-06 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -4.849e-05 V in the evaluation
- latelatch_tail12: and 4 more
- late_trimD: y1 at 0111111 (v = 6): Q is -4.724e-06 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.0005562 V in the evaluation
- late_trimD: y0 at 0000111 (v = 3): Q is -9.281e-06 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.0001749 V in the evaluation
- late_trimD: y0 at 1111111 (v = 7): Q is -2.557e-06 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.0004368 V in the evaluation
- late_trimD: y0 at 0101010 (v = 3): Q is -5.845e-06 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.0002146 V in the evaluation
- late12_trimD: y1 at 0111111 (v = 6): Q is 3.415e-07 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.0002454 V in the evaluation
- late12_trimD: y0 at 1111111 (v = 7): Q is -8.254e-06 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.0007608 V in the evaluation
- late12_trimE: y0 at 0000111 (v = 3): Q is 1.017e-05 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.0002354 V in the evaluation
- late12_trimE: y0 at 0011111 (v = 5): Q is -1.056e-05 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.0003496 V in the evaluation
- late12_trimE: y0 at 1111111 (v = 7): Q is 1.097e-05 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.0006655 V in the evaluation
- late12_trimE: y0 at 0101010 (v = 3): Q is 5.262e-06 V at the end of the evaluation, not 1; QB is 1.2 V at the end of the evaluation, not 0; Q dips to -0.0002314 V in the evaluation

The trims on the shared I1 were set from the tables of I1 - I2 at slow (late_trimD,
late12_trimD), then moved toward typ for y1 and 6+ (late12_trimE), and they centre every gate at
slow. At typ, I1 - I2 sits lower than at slow:
26 mV lower at 6+'s boundary, and at y0's boundaries 0 to 26 mV lower, the more so the more
layer-1 gates are true. A half unit on R moves I1 - I2 by about 35 mV at slow (half of I2's 69
to 71 mV a unit), which is too coarse to centre both corners. late12_trimD, slow:

| vector (v) | 2+: enable / resolved | 4+: enable / resolved | 6+: enable / resolved | y1: enable / resolved | y0: enable / resolved |
|---|---|---|---|---|---|
| 0000000 (0) | - -74 / -72 | - -173 / -171 | - -274 / -271 | - -61 / -63 | - -29 / -31 |
| 0000001 (1) | - -21 / -22 | - -116 / -115 | - -215 / -213 | - -18 / -19 | + +14 / +13 |
| 0000011 (2) | + +29 / +29 | - -66 / -66 | - -162 / -162 | + +33 / +32 | - -30 / -32 |
| 0000111 (3) | + +76 / +76 | - -19 / -20 | - -114 / -114 | + +76 / +75 | + +13 / +13 |
| 0001111 (4) | + +124 / +123 | + +29 / +30 | - -65 / -65 | - -84 / -86 | - -19 / -22 |
| 0011111 (5) | + +170 / +168 | + +73 / +73 | - -21 / -21 | - -42 / -44 | + +20 / +19 |
| 0111111 (6) | + +219 / +216 | + +120 / +119 | + +26 / +27 | + +5 / +4 | - -26 / -28 |
| 1111111 (7) | + +265 / +260 | + +165 / +161 | + +69 / +68 | + +44 / +43 | + +12 / +12 |
| 0000101 (2) | + +28 / +28 | - -68 / -68 | - -165 / -165 | + +36 / +35 | - -27 / -29 |
| 0101010 (3) | + +76 / +76 | - -19 / -20 | - -114 / -114 | + +76 / +75 | + +13 / +13 |

late12_trimD, typ:

| vector (v) | 2+: enable / resolved | 4+: enable / resolved | 6+: enable / resolved | y1: enable / resolved | y0: enable / resolved |
|---|---|---|---|---|---|
| 0000000 (0) | - -79 / -78 | - -185 / -184 | - -296 / -294 | - -64 / -65 | - -30 / -31 |
| 0000001 (1) | - -28 / -30 | - -131 / -131 | - -239 / -238 | - -20 / -21 | + +13 / +14 |
| 0000011 (2) | + +19 / +18 | - -83 / -83 | - -188 / -187 | + +29 / +29 | - -39 / -40 |
| 0000111 (3) | + +64 / +64 | - -37 / -38 | - -139 / -140 | + +68 / +69 | + +2 / +3 |
| 0001111 (4) | + +108 / +108 | + +8 / +8 | - -92 / -93 | - -104 / -105 | - -36 / -38 |
| 0011111 (5) | + +154 / +153 | + +53 / +53 | - -47 / -47 | - -65 / -66 | + +2 / +2 |
| 0111111 (6) | + +202 / +200 | + +99 / +99 | + +0 / +1 | + -17 / -20 | - -51 / -53 |
| 1111111 (7) | + +250 / +247 | + +144 / +142 | + +44 / +44 | + +20 / +20 | + -13 / -14 |
| 0000101 (2) | + +18 / +17 | - -84 / -84 | - -190 / -189 | + +29 / +29 | - -39 / -40 |
| 0101010 (3) | + +64 / +64 | - -37 / -38 | - -139 / -140 | + +68 / +69 | + +1 / +3 |

With layer 2 on its own input network, the layer-1 draws no longer reach layer 2, and one set of
trims holds at both corners (late12_bylayer_trimA, late12_bylayer_trimF,
late12_bylayer3_trimF). late12_bylayer_trimF still leaves y0 unresolved at 0000000 at slow.
There, y0's (I1 + I2) / 2 is 0.378 V as its latch is released (y1's 0.423 V), and y0 resolves
6.66 ns after E falls (`--detail`, slow). Three units of ballast on I1_L2, and three more on each
layer-2 I2, bring them back to 0.527 and 0.562 V and 5.80 ns: that is late12_bylayer3_trimF.

### The best: late12_bylayer3_trimF

The changes:

- **Layer 2's input network.** Layer 2 gets an input network of its own, I1_L2: seven units on
  P0..P6 and 3 units on VSS. xy1 becomes a sttl_sense so that its MR1 resets I1_L2, and xy0's I1
  pin moves to I1_L2.
- **I2 ballast.** 4 units on layer 1 (6.5 as drawn) and 5 on layer 2 (6.5 as drawn).
- **Latches released after their tails.** The E pins of xg2, xg4 and xg6 go to ESL, the ES output
  of an added sttl_phase instance (xesl) driven by ESE. Those of xy1 and xy0 go to ENL, the same
  from EN (xenl). The tails stay on ESB and ENB.
- **Threshold trims.** Units move from VSS onto R: 2+ 0.5, 4+ 1, 6+ 1, y1 0.5, y0 0.5, and 6+
  has one unit of ballast less. The networks become I2_G2 R 6 / VSS 5, I2_G4 R 4.5 / VSS 6.5,
  I2_G6 R 2.5 / VSS 7.5, I2_Y1 R 2 / Q_G4 4 / VSS 6, I2_Y0 R 1 / Q 2 + 2 + 2 / VSS 5. The I2
  networks shed 11.5 units and I1_L2 adds 10, for 73 MIM units in all.
- **No leaf cell's layout changes.** sttl_phase and sttl_sense are library leaves. cnt73's
  layout gains two sttl_phase instances, ten MIMs and the I1_L2 trunk.

All 128 vectors, `python3 scripts/cnt73_bias.py full --header build/hdr/slow.spice --header build/hdr/typ.spice --only
asdrawn late12_trimE late12_bylayer3_trimF`: runs `slow_*_128` and `typ_*_128`.

| corner | variant | MIM units | U (mV) | wrong output bits | 2+: wrong / least (mV) | 4+: wrong / least (mV) | 6+: wrong / least (mV) | y1: wrong / least (mV) | y0: wrong / least (mV) |
|---|---|---|---|---|---|---|---|---|---|
| slow | asdrawn | 74.5 | 62.4 | 93 | 7 / -18.1 | 0 / -4.2 | 7 / -16.9 | 29 / -63.0 | 64 / -115.1 |
| typ | asdrawn | 74.5 | 66.4 | 93 | 7 / -23.4 | 0 / -1.4 | 7 / -34.2 | 29 / -87.9 | 64 / -124.9 |
| slow | late12_trimE | 73.5 | 66.2 | 0 | 0 / +16.7 | 0 / +19.1 | 0 / +10.7 | 0 / +12.5 | 0 / +9.3 |
| typ | late12_trimE | 73.5 | 72.8 | 57 | 0 / +15.9 | 0 / +5.3 | 0 / +9.1 | 0 / +10.9 | 57 / -17.1 |
| slow | late12_bylayer3_trimF | 73 | 90.0 | 0 | 0 / +23.0 | 0 / +13.5 | 0 / +24.0 | 0 / +16.3 | 0 / +5.1 |
| typ | late12_bylayer3_trimF | 73 | 97.7 | 0 | 0 / +19.6 | 0 / +19.3 | 0 / +18.7 | 0 / +26.1 | 0 / +13.3 |

Least margin of each popcount class (mV), late12_bylayer3_trimF at slow:

| gate | v = 0 | v = 1 | v = 2 | v = 3 | v = 4 | v = 5 | v = 6 | v = 7 |
|---|---|---|---|---|---|---|---|---|
| 2+ | +88.4 | +23.0 | +33.8 | +95.4 | +155.9 | +219.5 | +285.5 | +350.7 |
| 4+ | +212.5 | +139.8 | +75.1 | +13.5 | +43.5 | +103.6 | +165.7 | +228.5 |
| 6+ | +354.5 | +279.4 | +211.6 | +146.7 | +84.8 | +24.0 | +34.7 | +93.8 |
| y1 | +77.5 | +16.3 | +48.4 | +108.3 | +75.1 | +18.0 | +45.9 | +98.1 |
| y0 | +6.6 | +47.8 | +16.7 | +37.9 | +5.1 | +46.4 | +18.8 | +30.3 |

late12_bylayer3_trimF at typ:

| gate | v = 0 | v = 1 | v = 2 | v = 3 | v = 4 | v = 5 | v = 6 | v = 7 |
|---|---|---|---|---|---|---|---|---|
| 2+ | +85.4 | +19.6 | +38.1 | +96.6 | +154.4 | +216.1 | +282.6 | +351.0 |
| 4+ | +216.4 | +143.5 | +79.3 | +19.3 | +36.6 | +94.3 | +154.8 | +218.7 |
| 6+ | +369.6 | +294.3 | +225.6 | +160.7 | +99.7 | +40.2 | +18.7 | +78.6 |
| y1 | +88.5 | +26.1 | +41.9 | +101.6 | +88.8 | +32.0 | +36.1 | +89.0 |
| y0 | +13.3 | +43.7 | +28.3 | +28.7 | +14.9 | +38.3 | +32.7 | +17.9 |

As drawn at slow, for comparison:

| gate | v = 0 | v = 1 | v = 2 | v = 3 | v = 4 | v = 5 | v = 6 | v = 7 |
|---|---|---|---|---|---|---|---|---|
| 2+ | +48.0 | -18.1 (7 wrong) | +47.2 | +96.0 | +142.9 | +190.8 | +239.4 | +285.7 |
| 4+ | +183.0 | +120.4 | +58.4 | -4.2 | +15.9 | +63.2 | +109.3 | +153.0 |
| 6+ | +317.0 | +257.9 | +197.1 | +134.2 | +71.1 | +9.2 | -16.9 (7 wrong) | +28.1 |
| y1 | +96.1 | +37.6 | -3.8 (21 wrong) | +40.3 | +145.3 | +102.5 | -63.0 (7 wrong) | -17.2 (1 wrong) |
| y0 | +28.2 | -115.1 (7 wrong) | +57.2 | -23.3 (35 wrong) | +81.3 | -42.7 (21 wrong) | -12.0 | -78.0 (1 wrong) |

late12_trimE at typ (the shared I1 with trims):

| gate | v = 0 | v = 1 | v = 2 | v = 3 | v = 4 | v = 5 | v = 6 | v = 7 |
|---|---|---|---|---|---|---|---|---|
| 2+ | +78.4 | +27.4 | +15.9 | +61.0 | +105.1 | +150.8 | +198.7 | +245.9 |
| 4+ | +185.5 | +131.5 | +83.9 | +38.1 | +5.3 | +50.9 | +97.1 | +141.4 |
| 6+ | +282.1 | +226.0 | +176.3 | +128.6 | +82.2 | +36.6 | +9.1 | +53.2 |
| y1 | +64.0 | +19.1 | +27.9 | +67.4 | +73.2 | +34.6 | +10.9 | +49.8 |
| y0 | +30.1 | +12.6 | +38.5 | +0.3 (35 wrong) | +39.2 | -3.1 (21 wrong) | +54.6 | -17.1 (1 wrong) |

I1 - I2 of every gate at its latch enable (through VDD/2) and at the resolution on the short
list, late12_bylayer3_trimF at slow:

| vector (v) | 2+: enable / resolved | 4+: enable / resolved | 6+: enable / resolved | y1: enable / resolved | y0: enable / resolved |
|---|---|---|---|---|---|
| 0000000 (0) | - -94 / -88 | - -215 / -212 | - -357 / -354 | - -77 / -81 | - -7 / -12 |
| 0000001 (1) | - -31 / -29 | - -145 / -144 | - -283 / -283 | - -17 / -22 | + +52 / +48 |
| 0000011 (2) | + +35 / +35 | - -78 / -78 | - -213 / -214 | + +52 / +49 | - -17 / -21 |
| 0000111 (3) | + +98 / +96 | - -15 / -18 | - -147 / -149 | + +112 / +108 | + +41 / +39 |
| 0001111 (4) | + +160 / +156 | + +46 / +44 | - -85 / -87 | - -75 / -79 | - -5 / -10 |
| 0011111 (5) | + +224 / +219 | + +107 / +104 | - -24 / -27 | - -18 / -22 | + +49 / +46 |
| 0111111 (6) | + +290 / +285 | + +170 / +166 | + +37 / +36 | + +49 / +46 | - -19 / -23 |
| 1111111 (7) | + +357 / +351 | + +234 / +229 | + +97 / +94 | + +102 / +98 | + +33 / +31 |
| 0000101 (2) | + +38 / +38 | - -76 / -77 | - -213 / -214 | + +53 / +49 | - -17 / -21 |
| 0101010 (3) | + +98 / +96 | - -15 / -18 | - -147 / -149 | + +112 / +108 | + +41 / +39 |

Latest |SA - SB| = VDD/2 after E falls (ns): 2+ 3.11, 4+ 3.05, 6+ 2.75, y1 5.67, y0 5.80; (I1 + I2) / 2 at the enable at 0000000 (V): 2+ 0.501, 4+ 0.562, 6+ 0.633, y1 0.562, y0 0.527.

at typ:

| vector (v) | 2+: enable / resolved | 4+: enable / resolved | 6+: enable / resolved | y1: enable / resolved | y0: enable / resolved |
|---|---|---|---|---|---|
| 0000000 (0) | - -90 / -85 | - -218 / -216 | - -371 / -370 | - -89 / -91 | - -13 / -17 |
| 0000001 (1) | - -24 / -23 | - -145 / -145 | - -296 / -295 | - -26 / -30 | + +48 / +45 |
| 0000011 (2) | + +39 / +40 | - -80 / -80 | - -226 / -227 | + +45 / +43 | - -28 / -32 |
| 0000111 (3) | + +98 / +97 | - -20 / -22 | - -161 / -162 | + +104 / +103 | + +31 / +30 |
| 0001111 (4) | + +157 / +154 | + +38 / +37 | - -100 / -102 | - -89 / -92 | - -15 / -19 |
| 0011111 (5) | + +220 / +216 | + +96 / +95 | - -40 / -42 | - -32 / -35 | + +40 / +38 |
| 0111111 (6) | + +286 / +283 | + +157 / +155 | + +19 / +20 | + +39 / +36 | - -33 / -36 |
| 1111111 (7) | + +355 / +351 | + +222 / +219 | + +79 / +79 | + +91 / +89 | + +19 / +19 |
| 0000101 (2) | + +40 / +41 | - -80 / -80 | - -227 / -227 | + +44 / +42 | - -29 / -33 |
| 0101010 (3) | + +98 / +97 | - -20 / -22 | - -161 / -162 | + +104 / +103 | + +31 / +30 |

Latest |SA - SB| = VDD/2 after E falls (ns): 2+ 1.87, 4+ 1.73, 6+ 1.59, y1 3.27, y0 3.29; (I1 + I2) / 2 at the enable at 0000000 (V): 2+ 0.563, 4+ 0.628, 6+ 0.704, y1 0.612, y0 0.574.

U rises to 90.0 mV (slow) and 97.7 mV (typ), because layer 1's I1 now carries three pairs and no
ballast. Layer 1's common mode at 0000000 falls to 0.50 V at slow (0.68 V as drawn), where the
layer-1 gates decide with 88 mV or more. The latest resolution on the short list at slow is
y0's, 5.80 ns after E falls (5.50 ns as drawn).

### Which fixes need a leaf cell's layout to change

- **Need one:**
  - `dummies8` and `dummies5`: sttl_sense and sttl_sense_i2 gain 4 x F new devices and four new
    pins.
  - `pair_l025_b4` and `pair_4f_b4`: the pair M10, M11 of both leaves changes.
  - `tail_l1.2` and `latelatch_tail12`: M12 of both leaves changes.
- **Need none.** These change only cnt73's wiring, its networks or its instances of library
  leaves:
  - the ballasts;
  - `precharge4` (the cycle);
  - `latelatch`, `latelatch2`, `l2tails_ese`, `tails_vdd` and `tails_rb`;
  - `ese_4p05_6p1`, `bylayer` and `unshared`;
  - every combination without `tail12`, the best one included.

## What was not done

- **Extraction.** Everything here is the schematic; nothing was run on the extracted cnt73, whose
  wiring adds capacitance to I1 and to each I2 in different amounts.
- **Held-out checks.** The trims were set from these same schematic runs (the short list at slow
  and typ). The 128-vector runs check them on every vector at those two corners. They were not
  checked at another corner, on extraction or under mismatch, and the fast corner was not run.
- **Enable timing.** Sign-off's enable-timing bench (en_margin) was not run on any copy. The
  copies whose latches are released late delay the latch enables by an sttl_phase's E-to-ES
  delay.
- **Which net the bench reads.** The bench reads ESE and EN as the sense enables. The copies
  whose latches are released late are judged here from ESL and ENL, so adopting them means the
  bench names each gate's latch enable.
- **Layout.** No layout was drawn for any fix.
