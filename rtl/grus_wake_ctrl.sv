`timescale 1ns/1ps

// Digital top of the Grus-Wake reference: the trim search and the refresh sequencer on one clk.
// A search can start only in continuous mode with refresh_mode low, and refresh mode is entered only
// once no search is busy. A start raised while a search is not allowed is ignored until it has been
// seen low, as after reset.

module grus_wake_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [4:0] stored_code,
    input  logic       refresh_mode,
    input  logic       refresh,
    input  logic       en_in,
    output logic [4:0] trim,
    output logic       busy,
    output logic       done,
    output logic       en,
    output logic       sample,
    output logic       hold_en,
    output logic       ready,
    output logic       idle
);

    logic continuous;
    logic search_allowed;
    logic start_blocked;
    logic search_start;

    // Search start gate
    assign search_allowed = continuous && !refresh_mode;
    assign search_start   = start && search_allowed && !start_blocked;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_blocked <= 1'b1;
        else
            start_blocked <= start && (start_blocked || !search_allowed);
    end

    trim_search search (
        .clk(clk), .rst_n(rst_n), .start(search_start), .cmp(cmp),
        .stored_code(stored_code), .trim(trim), .busy(busy), .done(done)
    );

    refresh_seq sequencer (
        .clk(clk), .rst_n(rst_n), .refresh_mode(refresh_mode), .refresh(refresh), .en_in(en_in),
        .search_busy(busy), .continuous(continuous), .en(en), .hold_en(hold_en),
        .sample(sample), .ready(ready), .idle(idle)
    );

endmodule
