# One bit of the RTL's deskew centred 38.6 ps off at ff

**Block.** Logic, `deskew`, trained under cocotb in Icarus on the model of the ff corner, in the `model` bench.

**Seen.** In the clean-clone run of 91da359 the model bench at ff printed `deskew_logic_error_ps` 38.61 ps for the worst of its 16 bits, against 12 ps. The bit was bit 7, at a skew of -3.906 ps, and the RTL set its data code to 7, where its neighbours at -12.70 and +3.906 ps took codes 11 and 16. The model's own training, which follows the RTL's rules without noise, sets code 13 at that skew (centring error 5.88 ps), and its worst over the 129 grid skews and the 128 skews off the grid was 13.10 and 13.15 ps. The training ended in mission mode, so alignment passed on the wrong code.

**Checked.** On the same corner's case, copied from that run, the RTL trained 16 bits at a skew of -3.906 ps in one run (seed 1, each bit with its own noise and divider start) and set codes 13 and 14 on every bit (centring errors 5.88 and 8.18 ps). Sixteen bits at zero skew, as the lane bench trains them, took codes 14 and 15. The wrong code therefore comes with bit 7's own noise and divider draw in the model bench's run, and not with the skew alone.

**Cause.** Not found yet. Candidates are a lock near an eye's edge followed by an edge read on the wrong side, and a second-eye lock attempt that lands on the first eye. The engine test that replays the model's counts at six off-grid skews uses noise-free counts and does not reach it.

**Fix.** None yet. The deskew row stays open at ff, where the curve's INL and duty error also exceed the centring budget.
