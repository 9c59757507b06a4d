// -----------------------------------------------------------------------------
// ctrl_bench_broken.sv  swale_ctrl that does not compile
// -----------------------------------------------------------------------------

module swale_ctrl (
    input  logic clk
    output logic code
);
endmodule
