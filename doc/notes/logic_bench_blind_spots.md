# Logic bench passing four planted bugs

Four bugs planted in copies of the RTL passed the logic bench with no failure: the total's lol threshold at three counts instead of two, a trial wait cut to the count pipeline alone, a tie between the final code and the last rejected one going to the rejected code, and the window that spans a clk_logic pause judged instead of dropped.

Every case ran at rates where the counts are not whole numbers, so which window reaches the threshold depended on the clock phases, and no band table held an exact tie. The bench oscillator changes band at once, so a window opened early still counts the right frequency. A pause of 1 us adds about 125 counts to the window that spans it, which is judged bad whether it is dropped or not, so the drop never showed.

Seven cases were added. trial_timing reads STATUS through a search and checks that each count window opens ten cycles after its band change and lasts 128 cycles. tie_258_254, nearer_259_255 and nearer_257_253 use a synthetic table of whole counts four apart, so the final code and the last rejected one tie or miss a tie by one count either way. slip_255 and slip_257 rail an override band at exactly one count a window either side of 2W, where lol must rise at the second window and lock never. reference_stopped_alias stops the reference in mid-window for as long as makes the oscillator add 1024 counts, so the spanning window reads within a count of 2W modulo the counter, and lock must still wait for two whole windows after the restart. The four bugs are kept as patches in tests/cases/mutants/, and tests/test_logic.py applies each to a copy of the RTL and expects its case to fail. All four are caught, and the bench with the reset test takes about 7 s (run build/logic/final).
