* ----------------------------------------------------------------------------
* select.inc   static select code at 1.2 V levels
* ----------------------------------------------------------------------------
* Decks set b3..b0. Each bit reaches its pin through 1 kOhm, and so does
* the power-down pin, held low.
Vk3   k3s 0 {vddc*b3}
Vk2   k2s 0 {vddc*b2}
Vk1   k1s 0 {vddc*b1}
Vk0   k0s 0 {vddc*b0}
Rk3   k3s k3 1k
Rk2   k2s k2 1k
Rk1   k1s k1 1k
Rk0   k0s k0 1k
Vpd   pds 0 0
Rpd   pds pd 1k
