`timescale 1ns/1ps

package model_params;

    // every value of the run, read once from the file named by +params=
    real values[string];
    bit loaded = 0;
    string source = "";

    function automatic void load();
        int file;
        int fields;
        string line;
        string name;
        real value;
        loaded = 1;
        if (!$value$plusargs("params=%s", source))
            $fatal(1, "model: no +params=FILE on the command line");
        file = $fopen(source, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", source);
        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2)
                $fatal(1, "model: %s: cannot read the line %s", source, line);
            values[name] = value;
        end
        $fclose(file);
    endfunction

    function automatic real get(string name);
        if (!loaded)
            load();
        if (!values.exists(name))
            $fatal(1, "model: %s has no %s", source, name);
        return values[name];
    endfunction

    function automatic real get_or(string name, real fallback);
        if (!loaded)
            load();
        return values.exists(name) ? values[name] : fallback;
    endfunction

    function automatic real limit(real x, real low, real high);
        return x < low ? low : (x > high ? high : x);
    endfunction

    // log(1 + exp(x)) without overflow
    function automatic real softplus(real x);
        return x > 30.0 ? x : $ln(1.0 + $exp(x));
    endfunction

    // first-order lag over one step, exact for a constant input
    function automatic real lag(real state, real target, real step, real tau);
        return target + (state - target) * $exp(-step / tau);
    endfunction

    // cubic Hermite curve through name_x[i], name_y[i] with slopes name_slope[i], held flat outside
    class Curve;
        real x[$];
        real y[$];
        real slope[$];

        function new(string name);
            int count = $rtoi(get({name, "_count"}));
            if (count < 2)
                $fatal(1, "model: curve %s needs two points", name);
            for (int i = 0; i < count; i++) begin
                x.push_back(get($sformatf("%s_x[%0d]", name, i)));
                y.push_back(get($sformatf("%s_y[%0d]", name, i)));
                slope.push_back(get($sformatf("%s_slope[%0d]", name, i)));
                if (i > 0 && x[i] <= x[i-1])
                    $fatal(1, "model: curve %s does not rise at point %0d", name, i);
            end
        endfunction

        function real at(real u);
            int low = 0;
            int high = x.size() - 1;
            real width, t;
            if (u <= x[0])
                return y[0];
            if (u >= x[high])
                return y[high];
            while (high - low > 1) begin
                int middle = (low + high) / 2;
                if (x[middle] <= u)
                    low = middle;
                else
                    high = middle;
            end
            width = x[high] - x[low];
            t = (u - x[low]) / width;
            return (2*t**3 - 3*t**2 + 1) * y[low] + (t**3 - 2*t**2 + t) * width * slope[low]
                 + (-2*t**3 + 3*t**2) * y[high] + (t**3 - t**2) * width * slope[high];
        endfunction
    endclass

endpackage
