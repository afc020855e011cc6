# Cell IM3 in a closed resonator: the common-mode beat

`gm_im3` measures gm_main between two resonator nodes with the loop closed at DC alone. In the
filter the loop is closed at the tones too, so the square term's common-mode beat (2 MHz, and
158 to 162 MHz) at one node reaches the other node's cell, and the products of both cells add in
the resonator. `benches/gm_im3_closed.sp` measures that.

## The bench
Resonator 1 of the filter (the `resonator` block: two gm_main, two CMFB, two negres, its
capacitors) with its neighbours as in `res_match`: gm_in drives node a, g21 drives it with its
inputs at vcm, g12 reads it with its outputs held at vcm, the 0.5 pF dummy and the wire loads.
Two tones about vcm drive gm_in's inputs behind the mixer's 1 kOhm (500 Ohm a side).

- Search: V_ctr centres the -3 dB edges of node a's response on 80 MHz; the code is the one whose
  1/Q (edge spacing over centre) is nearest 1/15, the plan's Q_r at which the filter's kQ is 1
  (a code whose phase rises through the peak, past oscillation, is skipped); V_ctr centres again.
- The tones are set to 31.5 mV peak per tone at node a from an AC run, and run 1.5 us at a
  200 ps maximum step (0.5 us settling, 1 us window, `doc/notes/time_step.md`).
- `measure/resonator_im3.py` takes each node's IM3 (worse sideband), the resonator's Q from its
  -3 dB edges, and the in-phase sum S = 20log(2Q |h(f3)|), h the response against its peak at
  the product f3. Near resonance a current at either node reaches either node through
  1/(2G(1 + j2Q delta)) (G a node's net loss), each cell's product current is its IM3 times
  gm v (v the tone at its input, about equal at both nodes), and gm/(2G) is Q, so two cells with
  the same IM3 in phase give the node that IM3 plus S. The bench
  prints the worst over nodes and sidebands of node IM3 less S (`im3_cell_dbc`, the cell IM3
  that the resonator's products stand for), and the beat at 2 and 160 MHz at each node.

Its search lands where the filter's own search (tune.inc on the cmfb bench, same commit) does:

| corner | V_ctr, gm_im3_closed | V_ctr, filter | code, gm_im3_closed | code, filter | Q |
|---|---|---|---|---|---|
| tt | 0.577 V | 0.576 V | 4 | 4 | 14.3 |
| ss_cold | 0.689 V | 0.689 V | 4 | 4 | 15.0 |
| ff_hot | 0.483 V | 0.482 V | 6 | 6 | 14.9 |

## Figures
`signoff sim signoff/hacif.toml gm_im3_closed --corner CORNER --samples 0` on the branch's first
commit of this bench (0abd0e4), gm_main extracted, the other blocks as schematics. The open
bench's cell IM3 is `gm_im3` at tt on the same commit and the CI run of 6d80b01 at the others.
"Clamped" is the same run with a bench-only 100 mS common-mode conductance on both nodes above
160 kHz (B sources, in a scratch copy of the deck: at tt and ff_hot on signoff's own deck of the
run, at ss_cold through signoff sim), which holds the beat under 3 uV.

| corner | resonator IM3 (node a) | cell referred (im3_cell_dbc) | clamped, cell referred | open bench cell | S (lower, upper) | beat 2 MHz, a / b | beat 160 MHz, a / b |
|---|---|---|---|---|---|---|---|
| tt | -53.65 dBc | -79.44 dBc | -83.75 dBc | -82.38 dBc | 25.8, 25.8 dB | 9 / 17 uV | 83 / 103 uV |
| ss_cold | -48.71 dBc | -74.70 dBc | -80.52 dBc | -76.0 dBc | 26.0, 26.0 dB | 18 / 27 uV | 103 / 120 uV |
| ff_hot | -50.27 dBc | -76.23 dBc | -75.80 dBc | -76.1 dBc | 26.0, 26.0 dB | 21 / 27 uV | 57 / 78 uV |

Node b's IM3 is within 0.1 dB of node a's. Node b swings 33.0 to 33.9 mV per tone where node a
has 30.8 to 31.0 mV.

- With the beat held, the referred figure is the open bench's or better (-83.75 against
  -82.38 dBc at tt, -80.52 against -76.0 at ss_cold, 0.3 dB worse at ff_hot): the in-phase sum
  holds. The open bench keeps the driving cell's beat on the cell's input, which may be why
  it reads worse than the clamped resonator.
- The beat circulating through the loop costs 4.3 dB of resonator IM3 at tt and 5.8 dB at
  ss_cold, and nothing at ff_hot (0.4 dB better).
- A clamp of 20 mS above 50 MHz alone at tt (the 158 to 162 MHz lines held to 10 uV, the 2 MHz
  beat left) changed the resonator IM3 by 0.05 dB: the part that matters lies below 50 MHz,
  the 2 MHz beat, 9 to 27 uV at the nodes with the CMFB working against it. How so small a beat reaches the
  differential signal (through the CMFB output that answers it, or negres following the node
  common mode) was not isolated.

## Rows
`cell_im3_closed` holds the referred figure to the cell's typical budget (-78 dBc, tt) and
`cell_im3_closed_corners` to -75 dBc at every corner, the budgets of `cell_im3` with which the
filter's IM3 is about the cell's plus 29.5 dB (design review R1). tt is met at -79.44 dBc;
ss_cold misses at -74.70 dBc and stands in `signoff/pending`. No mend was tried: the candidates
are a CM loop with more gain at 2 MHz, or a cell and negres less sensitive to the CMFB current.

A run takes about 1.1 to 1.5 CPU minutes (one ngspice thread), 1.5 us of transient included.
At a 100 ps maximum step (the deck's `tran` line changed by hand) the referred figure moved
0.08 dB at tt (-79.36 dBc) and 0.04 dB at ss_cold (-74.66 dBc), in 1.6 and 1.7 CPU minutes.
