// ==============================================================================
// ducq4_osc.va        oscillator phase divided by the loop ratio
// ==============================================================================

`include "disciplines.vams"

module ducq4_osc (freq, divided);
  input  freq;
  output divided;
  electrical freq, divided;

  parameter real hertz_per_volt = 1e9  from (0:inf);
  parameter real ratio          = 32   from (0:inf);
  parameter real farads         = 1e-9 from (0:inf);

  analog begin
    // divided phase in cycles
    // The phase is kept on a capacitor of farads, charged by the divided
    // frequency, so one volt is one cycle of the divided clock. A nanofarad
    // keeps the charging current near 0.1 A at 4 GHz, well above abstol.
    I(divided) <+ farads * ddt(V(divided)) - farads * hertz_per_volt * V(freq) / ratio;
  end

endmodule
