# Model fault counted as not caught

**Seen:** in the clean-clone CI of commit a4189fb the planted fault `keepalive_share` (then a sink of 2 units where the X cell's iout path needs 3) made the model bench stop at every corner with "fitted outside the design window: x_cell.offset -0.04197", and signoff's faults check failed: no item of model_agreement went from pass to fail, because a bench that gives no figure is an error, not a miss.

**Cause:** the fit raised an error for a term outside its design window, so the bench printed no agree_pct_fs. A slip inside the model's own equations (an offset, a gain) is followed by the fitted model, so the agreement alone does not move for it either: with the 2-unit sink the fitted line carried the offset.

**Fix:** the bench notes terms outside their windows and cells off their straight line, and always prints its figure. The fault is now a slip that a fitted term shows and that the model's straight-line cell cannot follow: a sink of 4 units, which leaves the output mirror with no keep-alive, so the cell's output turns on gradually near X = 40 mV. The faults check of the clean-clone CI of commit 3b4bc2f gave agree_pct_fs 1.35, 1.78 and 1.72% FS at tt, ss_cold and ff_hot, over the 1% FS of the row, against 0.158, 0.051 and 0.307% FS without it.
