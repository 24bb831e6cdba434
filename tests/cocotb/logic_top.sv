`timescale 1ns/1fs

module logic_top;

`include "logic_ports.svh"

endmodule
