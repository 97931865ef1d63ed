// Stico sinc2 decimator

module stico_sinc2 (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        BIT,
    output logic [15:0] CODE,
    output logic        VALID
);

    logic [15:0] first;
    logic [15:0] second;
    logic [15:0] comb_first;
    logic [15:0] comb_second;
    logic [6:0]  phase;
    logic        primed;

    logic [15:0] first_next;
    logic [15:0] second_next;
    logic [15:0] difference;
    logic        frame_end;

    // integrators, BIT as +1 or -1
    assign first_next  = BIT ? first + 16'd1 : first - 16'd1;
    assign second_next = second + first_next;

    // combs on the last bit of a frame
    assign frame_end  = phase == 7'd127;
    assign difference = second_next - comb_first;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            first       <= '0;
            second      <= '0;
            comb_first  <= '0;
            comb_second <= '0;
            phase       <= '0;
            primed      <= 1'b0;
            CODE        <= '0;
            VALID       <= 1'b0;
        end else begin
            first  <= first_next;
            second <= second_next;
            phase  <= phase + 7'd1;
            VALID  <= 1'b0;

            if (frame_end) begin
                comb_first  <= second_next;
                comb_second <= difference;
                CODE        <= difference - comb_second;

                // The first frame after reset fills only half of the sinc2
                // window, so its word is never flagged.
                VALID  <= primed;
                primed <= 1'b1;
            end
        end
    end

endmodule
