# Line: the delay rises again at the span's fast end at ff

**Seen.** The model bench's taps deck at ff (`signoff sim signoff/impasta.toml model --corner
ff`, branch model, 2026-12-21, schematic) reads every tap's delay falling with vd up to
+0.3 V and then rising again towards the span's end at +0.45 V: D_16 is 2,123 ps at +0.3 V and
2,145 ps at +0.45 V, 1.3 ps a cell. Runs with 12 and 20 ns of settling before each reading
gave the same, so it is the circuit, not the reading. Over that stretch the loop's gain has
the wrong sign: a loop that reached it would be pushed further out.

**Cause.** Not found yet. The span's ends come from where I1 meets the control buffer's clamp
(`benches/span.py`); at ff the cells stop speeding up before that point, so the clamp is
looser than the cells' useful range there.

**Fix.** None yet. The model bench leaves the reversed end out of the model's span and says so
in its log. The line rows still meet their limits at ff with the measured span
(`line` bench, both temperature ends), since no lock point of 250-500 MHz falls beyond
+0.3 V there. The clamp, or the span that the rows read, has to end where the delay stops
falling; the pending row `span_fast_end_ff` holds it open.
