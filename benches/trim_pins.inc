* trim pins from the parameter code
vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
