// Block parameters of the model, read from the file named by +parameters=FILE
`timescale 1ns / 1ps

package model_parameters;

    // One "name value" pair a line, SI units. A missing file or name stops the run.
    function automatic real lookup(input string name);
        string path;
        string key;
        real value;
        integer file;
        integer count;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "model: no +parameters=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", key, value);
            if (count == 2 && key == name) begin
                $fclose(file);
                return value;
            end
        end
        $fclose(file);
        $fatal(1, "model: %s holds no %s", path, name);
        return 0.0;
    endfunction

    function automatic integer option(input string name, input integer fallback);
        integer value;
        if ($value$plusargs({name, "=%d"}, value)) return value;
        return fallback;
    endfunction

    // standard normal draws, to six decimals
    localparam integer NormalScale = 1000000;

endpackage
