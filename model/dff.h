// Bit-level model of the master-slave D flip-flop cml_dff, for comparing
// with the bench's samples without any simulator.
//
// Convention: D holds bit k during clock period k (k = 0..n-1) and Q is
// sampled once in each period j. With a latency of L periods the sample of
// period j is d[j - L], for j = L..n-1+L; periods before L show the
// flip-flop's start-up state, which the model does not predict.
#pragma once
#include <string>
#include <vector>

namespace agil {

// The n samples of periods L..n-1+L in order: d itself, each bit L periods
// late. Throws agil::Error on latency < 0 or a bit other than 0/1.
std::vector<int> dffSamples(const std::vector<int>& d, int latency);

struct SampleDiff {
  long first = -1;  // index of the first differing sample, -1 when none
  long count = 0;   // how many samples differ
};
// model against measured, sample by sample; both must have the same length
SampleDiff compareSamples(const std::vector<int>& model, const std::vector<int>& measured);

// The bits of a measured-samples file, one line "<period> <bit>" per period
// ('#' starts a comment), for exactly the periods first..first+n-1 in order.
// A malformed line, a bit other than 0/1, a missing, duplicate or extra
// period stops with agil::Error "file:line: why".
std::vector<int> readMeasured(const std::string& file, long first, long n);

}  // namespace agil
