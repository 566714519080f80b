// Counting decimator

module decimator #(
    parameter int unsigned FRAME = 128000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        din,
    output logic [15:0] word,
    output logic        word_valid
);

    logic       reset_meta;
    logic       reset_sync_n;
    logic       din_meta;
    logic       din_sync;
    logic [16:0] phase;
    logic [16:0] count;
    logic [16:0] total;

    // Assert the reset at once and release it on the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // Synchronise the modulator output
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            din_meta <= 1'b0;
            din_sync <= 1'b0;
        end else begin
            din_meta <= din;
            din_sync <= din_meta;
        end
    end

    // Count high clocks over each frame
    assign total = count + {16'd0, din_sync};

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            phase      <= '0;
            count      <= '0;
            word       <= '0;
            word_valid <= 1'b0;
        end else if (phase == FRAME - 1) begin
            phase      <= '0;
            count      <= '0;
            word       <= total[16:1];
            word_valid <= 1'b1;
        end else begin
            phase      <= phase + 17'd1;
            count      <= total;
            word_valid <= 1'b0;
        end
    end

endmodule
