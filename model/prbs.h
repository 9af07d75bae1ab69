// PRBS stimulus bits, generated exactly as the benches generate them
// (benches/stimulus.py prbs7), so the C++ model and the benches see the
// same data.
#pragma once
#include <vector>

namespace agil {

// `nbits` bits of PRBS-`order` from `seed`; only order 7 (x^7 + x^6 + 1,
// Fibonacci LFSR) exists, and its seed must be 1..127 (0 never leaves 0).
// Throws agil::Error saying why otherwise.
std::vector<int> prbs(int order, long nbits, long seed);

}  // namespace agil
