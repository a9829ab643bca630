# pump_i layout: m1 slivers on the single-finger short devices

- Failed: Magic DRC 4 (met1.1, m1 narrower than 0.14 um) at XMGP1 and XMPK, W = 0.42 um, L = 0.15 um.
- Cause: the script put every short device's strips 0.48 um apart and started each strip's stub
  0.95 um above the ring's lower edge. The generator puts a lone short gate's strips 0.44 um apart
  and centres them 0.155 um below the device's centre (a multi-finger short device: 0.48 um apart,
  centred), so on these 0.42 um devices the stub reached the gate contact's m1 and left four slivers.
- Fix: the script takes those spacings from the generator's output (read from the generated .mag
  files) and starts each stub at the strip's centre. DRC 0.
