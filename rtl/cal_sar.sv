// ------------------------------------------------------------------
// cal_sar.sv  zoom calibration SAR and integrator reset
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bit_in,
    input  logic       force_en,
    input  logic [4:0] force_code,
    input  logic       swaprnd,
    output logic [4:0] zoom,
    output logic       int_rst,
    output logic       done,
    output logic       swap_random,
    output logic       swap_next,
    output logic       swap_after
);

    // Two of the 24 start-up cycles pass in the release synchronizer.
    localparam int STARTUP   = 22;
    localparam int RESET     = 4;
    localparam int STEP      = 28;
    localparam int THRESHOLD = 161;

    // swap order LFSR, x^15 + x^14 + 1 with the coefficient of x^i in bit i
    localparam logic [15:0] LFSR_POLYNOMIAL = 16'hC001;
    localparam logic [14:0] LFSR_SEED       = 15'h5A3C;

    logic [1:0]  release_sync;
    logic        run;
    logic [5:0]  count;
    logic [4:0]  code;
    logic [4:0]  trial;
    logic        hold;
    logic        locked;
    logic [5:0]  first;
    logic [9:0]  second;
    logic        bit_high;
    logic [5:0]  first_next;
    logic [9:0]  second_next;
    logic [14:0] lfsr;
    logic [14:0] lfsr_next;
    logic        second_due;

    // ------------------------------------------------------------------
    // Zoom search
    // ------------------------------------------------------------------

    // release synchronizer
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], !force_en};
    end

    assign run = release_sync[1];

    // An unknown bit must never reach the count, so X and Z read as zero.
    always_comb begin
        bit_high = 1'b0;
        if (bit_in == 1'b1)
            bit_high = 1'b1;
    end

    // incremental second-order weighting
    assign first_next  = first + {5'd0, bit_high};
    assign second_next = second + {4'd0, first_next};

    // start-up, then five steps of reset and counted cycles
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count  <= '0;
            code   <= '0;
            trial  <= '0;
            hold   <= 1'b1;
            locked <= 1'b0;
            first  <= '0;
            second <= '0;
        end else if (!run) begin
            count  <= '0;
            code   <= '0;
            trial  <= '0;
            hold   <= 1'b1;
            locked <= 1'b0;
            first  <= '0;
            second <= '0;
        end else if (!locked) begin
            count <= count + 6'd1;

            // Only a bit sampled while the integrators were already released is counted.
            if (!hold) begin
                first  <= first_next;
                second <= second_next;
            end

            if (trial == 5'd0) begin
                if (count == 6'(STARTUP - 1)) begin
                    count <= '0;
                    trial <= 5'b10000;
                end
            end else begin
                if (count == 6'(RESET - 1))
                    hold <= 1'b0;

                if (count == 6'(STEP - 1)) begin
                    if (second_next >= 10'(THRESHOLD))
                        code <= code | trial;
                    count  <= '0;
                    trial  <= trial >> 1;
                    first  <= '0;
                    second <= '0;
                    if (trial[0])
                        locked <= 1'b1;
                    else
                        hold <= 1'b1;
                end
            end
        end
    end

    // ------------------------------------------------------------------
    // Paired swap sequence
    // ------------------------------------------------------------------

    // The mode latch is open while RSTN is low, so the mode is known from
    // reset on without a clock edge, and holds from RSTN rising.
    always_latch
        if (!rst_n)
            swap_random = swaprnd;

    // A zero state reloads the seed, so the LFSR can never stick.
    assign lfsr_next = (lfsr == '0) ? LFSR_SEED
                                    : {lfsr[13:0], ^(lfsr & LFSR_POLYNOMIAL[15:1])};

    // Reset leaves the pair (0, 1) in flight, so a new pair starts at the first edge after release.
    // The sequence runs in both modes and under FORCE.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr       <= LFSR_SEED;
            second_due <= 1'b0;
            swap_next  <= 1'b0;
            swap_after <= 1'b1;
        end else begin
            swap_next <= swap_after;
            if (second_due) begin
                swap_after <= !swap_after;
                second_due <= 1'b0;
            end else begin
                swap_after <= lfsr[14];
                lfsr       <= lfsr_next;
                second_due <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------

    // Under FORCE the outputs follow the pins at once, so RSTN and FORCE must move between cycles.
    // RSTN low holds the integrators without a clock edge, as at power-up before the first cycle.
    assign zoom    = force_en ? force_code : (code | trial);
    assign int_rst = force_en ? !rst_n : (hold || !rst_n);
    assign done    = locked && !force_en;

endmodule
