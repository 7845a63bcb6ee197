# Centring opened the pump's common-mode loop and pulled vcm

**Seen.** After the pump with continuous common-mode correction was merged with the folded
control buffer and the rewired line, the model bench at tt stopped in its taps deck:
"Timestep too small" at the transient's first point (`signoff sim signoff/impasta.toml model
--corner tt`, run folder `/work/runs/m2/model-tt`, 2026-12-21). The centred operating point
that the deck starts from had the bias's vcm at 1.023 V instead of about 0.80 V. The same
deck with the old follower buffer in place of the folded one ran, and the pump's branch alone
had run the bench at tt, so the pump's operating point was only marginal, not wrong, there.

**Cause.** With centre = 1 the pump tied vcp_p and vcp_n both to vcm. Its common-mode loop
then senses exactly its reference, so it corrects nothing, and whatever current its P trim and
N sinks leave over flows through the switches into vcm, which the bias drives weakly. The
model's taps deck held vcp_p and vcp_n against the vcm node itself with voltage sources, which
does the same. In the loop this happens in CENTRE before every lock.

**Fix.** Centring shorts vcp_p to vcp_n only; the continuous common-mode loop sets their
level at vcm, as it does during FINE. The held decks (the model's taps deck and the noise
decks) hold vcp_p and vcp_n about a buffered copy of vcm (`deck.held_about_vcm`), as the line
bench's span elements already did, so the loop's current lands in an ideal source.
