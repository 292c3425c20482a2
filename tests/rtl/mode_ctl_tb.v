// -----------------------------------------------------------------------------
// mode_ctl_tb.v    Icarus testbench of the mode controller
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module mode_ctl_tb;

    reg        clk = 1'b0;
    reg        rst_n = 1'b0;
    reg  [1:0] mode = 2'b00;
    wire       en_main, en_aux;

    integer    errors = 0;
    integer    checks = 0;
    reg  [1:0] held = 2'b00;
    reg        last_main = 1'b0, last_aux = 1'b0;

    realtime main_changed = 0, aux_changed = 0;

    mode_ctl dut (.clk(clk), .rst_n(rst_n), .mode(mode), .en_main(en_main), .en_aux(en_aux));

    always #10 clk = ~clk;

    // enables of a legal mode
    function [1:0] enables(input [1:0] request);
        case (request)
            2'b00:   enables = 2'b00;
            2'b01:   enables = 2'b10;
            2'b10:   enables = 2'b11;
            default: enables = 2'bxx;
        endcase
    endfunction

    // aux never without main, at any time
    always @(en_main or en_aux) begin
        if (en_aux && !en_main) begin
            errors = errors + 1;
            $display("FAIL t=%0t en_aux high while en_main is low", $time);
        end
    end

    // one request, sampled by the next rising edge, checked after it
    task request(input [1:0] value, input [8*24-1:0] what);
        begin
            @(negedge clk);
            mode = value;
            if (value != 2'b11) held = value;
            last_main = en_main;
            last_aux  = en_aux;
            @(posedge clk);
            #1;
            checks = checks + 1;
            if ({en_main, en_aux} !== enables(held)) begin
                errors = errors + 1;
                $display("FAIL %0s: mode %b gave en_main %b en_aux %b, expected %b", what, value, en_main, en_aux,
                         enables(held));
            end

            // off and high-power swap both enables on one edge
            if ((!last_main && !last_aux && en_main && en_aux) || (last_main && last_aux && !en_main && !en_aux)) begin
                checks = checks + 1;
                if (main_changed != aux_changed) begin
                    errors = errors + 1;
                    $display("FAIL %0s: en_main moved at %0t and en_aux at %0t", what, main_changed, aux_changed);
                end
            end
        end
    endtask

    // times of the last change of each enable
    always @(en_main) main_changed = $realtime;
    always @(en_aux)  aux_changed  = $realtime;

    integer from_index, to_index;
    reg [1:0] legal_modes [0:2];

    initial begin
        legal_modes[0] = 2'b00;
        legal_modes[1] = 2'b01;
        legal_modes[2] = 2'b10;

        // reset
        #35 rst_n = 1'b1;
        request(2'b00, "after reset");

        // every transition between legal modes
        for (from_index = 0; from_index < 3; from_index = from_index + 1)
            for (to_index = 0; to_index < 3; to_index = to_index + 1) begin
                request(legal_modes[from_index], "transition, from");
                request(legal_modes[to_index], "transition, to");
            end

        // 11 held in each mode, twice in a row
        for (from_index = 0; from_index < 3; from_index = from_index + 1) begin
            request(legal_modes[from_index], "before hold");
            request(2'b11, "hold");
            request(2'b11, "hold again");
        end

        // reset in each mode, asserted between edges
        for (from_index = 0; from_index < 3; from_index = from_index + 1) begin
            request(legal_modes[from_index], "before reset");
            @(negedge clk);
            #3 rst_n = 1'b0;
            #1;
            checks = checks + 1;
            if (en_main !== 1'b0 || en_aux !== 1'b0) begin
                errors = errors + 1;
                $display("FAIL reset in mode %b left en_main %b en_aux %b", legal_modes[from_index], en_main, en_aux);
            end
            held = 2'b00;
            mode = 2'b11;
            @(posedge clk);
            #1;
            checks = checks + 1;
            if (en_main !== 1'b0 || en_aux !== 1'b0) begin
                errors = errors + 1;
                $display("FAIL an edge during reset moved the enables");
            end
            @(negedge clk) rst_n = 1'b1;
            request(2'b11, "hold after reset");
        end

        // a request that changes on consecutive edges
        request(2'b00, "fast, off");
        request(2'b10, "fast, high power");
        request(2'b01, "fast, low power");
        request(2'b00, "fast, off");
        request(2'b10, "fast, high power");
        request(2'b00, "fast, off");
        request(2'b11, "fast, hold");
        request(2'b01, "fast, low power");
        request(2'b11, "fast, hold");
        request(2'b10, "fast, high power");

        if (errors == 0)
            $display("PASS %0d checks", checks);
        else
            $display("FAIL %0d errors in %0d checks", errors, checks);
        $finish;
    end

endmodule
