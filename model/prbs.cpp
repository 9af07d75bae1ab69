#include "model/prbs.h"

#include "parsers/common.h"

namespace agil {

std::vector<int> prbs(int order, long nbits, long seed) {
  if (order != 7) fail("PRBS order " + std::to_string(order) + ": only PRBS-7 is generated");
  if (seed < 1 || seed > 127)
    fail("PRBS-7 seed must be 1..127 (seed 0 stays 0), got " + std::to_string(seed));
  if (nbits < 0) fail("PRBS-7 bit count must not be negative, got " + std::to_string(nbits));
  unsigned state = static_cast<unsigned>(seed);
  std::vector<int> out;
  out.reserve(nbits);
  for (long i = 0; i < nbits; ++i) {
    // the same steps as stimulus.py: the bit is also the bit shifted in
    int bit = ((state >> 6) ^ (state >> 5)) & 1;
    state = ((state << 1) | bit) & 0x7F;
    out.push_back(bit);
  }
  return out;
}

}  // namespace agil
