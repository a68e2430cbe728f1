* wiring of the code lines inside the drawn int1, from its C-only extraction (signoff extract signoff/navsig_int1.toml int1)
* each line's capacitance to every net but the other code lines is taken to ground
cwireplus plus 0 186.2f
cwireplusb plusb 0 162.6f
cwirebelowb belowb 0 170.5f
cwireminus minus 0 227.7f
cwireplusplusb plus plusb 50.0f
cwireplusbbelowb plusb belowb 84.7f
cwireplusminus plus minus 37.3f
cwireminusbelowb minus belowb 16.3f
cwireplusbminus plusb minus 1.9f
