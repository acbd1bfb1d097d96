# Fractional spur read with LMS still moving G

**Seen.** The model bench's `frac_spur_dbc` at tt read -43.6 dBc at 3.8 kHz, with G stepping from 129 to 130 during the 65,536-cycle record (design review finding 68, model). The same row took no notice of CAL_FAIL, and a tone at fref/2 read 6.02 dB high.

**Cause.** LMS ran through the record, and a one-code step of G (about 0.025 rad of mean phase) is a square wave over the record, which reads as a tone on its first bin at 20 log(0.025/π) = -42 dBc. The spectrum scaled every bin by 2/N, the fref/2 bin too, which holds its tone once. The bench read the spur alone.

**Fix.** `frac_spur` clears LMS_EN by a CTRL write after the 50,000 learning cycles, reads G before and after the record, and refuses a record with CAL_FAIL set or a G that moved, naming G, the true gain, CAL_FAIL and the spur; `largest_spur` scales the fref/2 bin by 1/N; the bench fails unless CAL_FAIL is 0 and G held (commit 903cc90). `signoff sim signoff/duffel_clock.toml model --corner tt --out build/model_tt` on that tree gives -42.1 dBc at 99.2 kHz with G 130 held through the record against a true gain of 130.11 and CAL_FAIL 0 (model). The runner alone on the same parameters at 16 + 1/1024 is refused: G 3 against 131.73, CAL_FAIL 1, -0.1 dBc at 244 kHz (finding 67).
