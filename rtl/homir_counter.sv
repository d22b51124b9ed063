// Reads the loop's duty as on-clocks over total clocks of 50 whole triangle periods.
module homir_counter #(
    parameter PERIODS = 50,
    parameter WIDTH = 20                     // 50 periods down to 2.4 kHz at 50 MHz
) (
    input  logic             clk,            // 50 MHz
    input  logic             rst_n,
    input  logic             pwm,            // high while the switch conducts
    input  logic             tri_dir,        // high while the triangle rises
    output logic [WIDTH-1:0] on_count,
    output logic [WIDTH-1:0] total_count,
    output logic             valid,
    output logic             overflow
);

    localparam [WIDTH-1:0] FULL = {WIDTH{1'b1}};
    localparam PERIOD_BITS = $clog2(PERIODS);

    // RESET RELEASE
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // SYNCHRONIZERS
    // Held at zero in reset, so a high TRI at release is not taken for a falling edge.
    logic [1:0] pwm_sync;
    logic [1:0] tri_sync;
    logic       tri_last;
    logic       fall;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            pwm_sync <= 2'b00;
            tri_sync <= 2'b00;
            tri_last <= 1'b0;
        end else begin
            pwm_sync <= {pwm_sync[0], pwm};
            tri_sync <= {tri_sync[0], tri_dir};
            tri_last <= tri_sync[1];
        end

    assign fall = tri_last && !tri_sync[1];

    // CONVERSION
    // A window runs from one falling TRI edge to the PERIODS-th after it, and the next
    // window starts on that same edge. A total that would pass FULL ends the window there
    // with the flag set, so a stopped triangle still ends in a flagged reading after 21 ms.
    logic                   running;
    logic [PERIOD_BITS-1:0] periods;
    logic [WIDTH-1:0]       on_clocks;
    logic [WIDTH-1:0]       all_clocks;
    logic                   last_edge;
    logic                   full;
    logic                   ends;
    logic                   starts;

    assign last_edge = fall && periods == PERIOD_BITS'(PERIODS - 1);
    assign full      = all_clocks == FULL;
    assign ends      = running && (last_edge || full);
    assign starts    = fall && (!running || ends);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            running    <= 1'b0;
            periods    <= '0;
            on_clocks  <= '0;
            all_clocks <= '0;
        end else if (starts) begin
            running    <= 1'b1;
            periods    <= '0;
            on_clocks  <= WIDTH'(pwm_sync[1]);
            all_clocks <= WIDTH'(1);
        end else if (ends) begin
            running    <= 1'b0;
        end else if (running) begin
            if (fall) periods <= periods + 1'b1;
            on_clocks  <= on_clocks + WIDTH'(pwm_sync[1]);
            all_clocks <= all_clocks + 1'b1;
        end

    // OUTPUTS
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            on_count    <= '0;
            total_count <= '0;
            valid       <= 1'b0;
            overflow    <= 1'b0;
        end else begin
            valid <= ends;
            if (ends) begin
                on_count    <= on_clocks;
                total_count <= all_clocks;
                overflow    <= !last_edge;
            end
        end

endmodule
