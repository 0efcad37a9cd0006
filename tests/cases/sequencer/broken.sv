// Sequencer with a missing semicolon

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic gain10,
    output logic rst_int,
    output logic rst_post,
    output logic gain,
    output logic trk_i,
    output logic trk_f,
    output logic valid
)
endmodule
