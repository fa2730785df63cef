// Integer plusargs shared by the Icarus runs; each includes this after declaring bad

// Whole decimal numbers only, so 15.8 or 12x is an error and not a silent 15 or 12
function automatic integer decimal(input string text, input integer limit);
    integer value;
    value = 0;
    if (text.len() == 0 || text.len() > 9)
        return -1;
    for (int i = 0; i < text.len(); i++) begin
        if (text[i] < "0" || text[i] > "9")
            return -1;
        value = value * 10 + (text[i] - "0");
    end
    return value <= limit ? value : -1;
endfunction

// A missing argument reads -1, and is an error only when required
task automatic argument(input string name, input integer limit, input bit required, output integer value);
    string text;
    value = -1;
    if (!$value$plusargs({name, "=%s"}, text)) begin
        if (required) begin
            $display("error: +%s=<integer> is missing", name);
            bad = 1'b1;
        end
    end else begin
        value = decimal(text, limit);
        if (value < 0) begin
            $display("error: +%s=%s is not an integer in 0..%0d", name, text, limit);
            bad = 1'b1;
        end
    end
endtask
