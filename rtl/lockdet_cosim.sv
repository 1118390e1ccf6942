`timescale 1ps / 1ps

// ngspice's d_cosim maps its input list onto this vector from the top bit down
module lockdet_cosim (
    input  wire [3:0] inputs,
    output wire [0:0] outputs
);

  lockdet core (
      .d2(inputs[3]),
      .ref_in(inputs[2]),
      .fb(inputs[1]),
      .rst_b(inputs[0]),
      .lock(outputs[0])
  );

endmodule
