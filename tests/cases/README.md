# Test inputs

`model_tt.json` is generated: it is the `parameters.json` that the model bench (`python3 -m model bench`) wrote at tt in `make plots` of the commit that last changed it. The decimator bench reads it, so that its record of dout edges needs no analog simulation. To make it again, run `make plots` and copy `build/signoff/plots/spec/model/tt/parameters.json` here.
