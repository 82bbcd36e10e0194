# Extracted phase buffer does not toggle

The first drawing of the phase buffer passed DRC and LVS, but in bench div2 at tt with the extracted buffer the output never toggled. The node za stayed high, held there by the cross-coupled pair.

The second stage drove both the latch and the 27 um gate of the output driver, and its input y swung over only part of the rail. The extraction added about 15 fF to za and zb from the long metal2 tracks (4.4 fF between them alone), so the second stage could no longer overturn the cross-coupled pair within a half period. The schematic with half of those capacitances still switched, so the margin had been small from the start.

The buffer now has a third inverter on each half, so za and zb carry only that gate and a cross-coupled pair at minimum width. The output driver hangs on wb, which keeps the output in phase with the previous design, and wa is left unloaded. The first inverter was widened to 1.4/3.4 um to give y a larger swing at the slow corner. The za and zb tracks are no longer adjacent, and each runs beside the input track of the same phase, which cut their coupling to 2.7 fF. The extracted buffer in bench div2 now toggles at every corner with duty cycles of 49.4% at tt, 51.0% at slow and 49.8% at fast.

The third stage was removed again when the buffer was resized against mismatch (note phbuf_mismatch_spread). Its 8/16 um second stage drives the output driver directly and toggles with the extracted wires at every corner.
