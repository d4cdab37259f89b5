* Limiter input-referred noise between rx_in and the macro's input amp_in, for the receive decks
* The including deck sets bit_start.
* It is an estimate from .noise with the channel as its source (bench noise, 30 to 70 MHz: 8.5, 8.2 and
* 10.3 nV/rtHz at tt, ss_cold and ff_hot for the five-stage limiter). The worst is applied at every corner.
* trrandom holds each value for noise_hold, so its density is sqrt(2 sigma^2 hold) sinc(f hold). Sigma is set
* for the full density at 60 MHz (5 % more at 40 MHz). A 1 ns hold cost 39 % more CPU for its breakpoints.
.param noise_density = 10.3e-9
.param noise_hold = 4n
.param noise_sigma = {noise_density / sqrt(2 * noise_hold) * (3.14159265 * 60e6 * noise_hold) / sin(3.14159265 * 60e6 * noise_hold)}
* The noise starts 1 us before the preamble, because through the search it cost 7 % more CPU and left the
* searched codes as they were (runs/deck_cost.md, runs/xtrtol.md).
* Its hold starts 0.37 ns off the clock grid: a noise step that met a clock edge to within rounding stopped
* ngspice with a time step too small at ss_cold.
.param noise_start = {bit_start - 1u + 0.37n}
Vnoise amp_in rx_in dc 0 trrandom(2 {noise_hold} {noise_start} {noise_sigma} 0)
