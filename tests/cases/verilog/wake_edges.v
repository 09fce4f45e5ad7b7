// komdelay_8n wake-up testbench

`timescale 1ns / 1ps

module testbench;
    parameter CORNER = "tt";

    reg CLK = 1'b0;
    reg PD = 1'b1;
    wire OUT;
    wire OUTB;

    komdelay_8n #(.CORNER(CORNER)) dut (.CLK(CLK), .OUT(OUT), .OUTB(OUTB), .IREF(1'b0), .PD(PD),
        .VDD(1'b1), .VSS(1'b0));

    real first_known = 0.0;
    reg first_level = 1'bx;

    // record when OUT first leaves x
    always @(OUT) begin
        if (first_level === 1'bx && (OUT === 1'b0 || OUT === 1'b1)) begin
            first_known = $realtime;
            first_level = OUT;
        end
    end

    // run a 25 MHz clock from 23 ns after PD falls, so that an edge is in flight at the end of the wake-up time at tt
    initial begin
        #8;
        forever #20 CLK = ~CLK;
    end

    initial begin
        #5 PD = 1'b0;
        #1000 $display("first_known = %0.6f", first_known);
        $display("td_fall = %0.6f", dut.TD_FALL);
        $display("t_wake = %0.6f", dut.T_WAKE);
        $display("first_level = %b", first_level);
        $finish;
    end
endmodule
