// The bit-level model of cml_dff: PRBS-7 bits as the benches make them, the
// flip-flop's samples with latency, their comparison with measured samples,
// the measured-file parser's bad input and `agil dff-model`'s exit codes.
#include <gtest/gtest.h>

#include <algorithm>

#include "helpers.h"
#include "model/dff.h"
#include "model/prbs.h"

using namespace agil;
using namespace agil_test;

namespace {

// "<j> <bit>" lines for periods first.. with the given bits
std::vector<std::string> periodLines(long first, const std::vector<int>& bits) {
  std::vector<std::string> lines;
  for (size_t k = 0; k < bits.size(); ++k) lines.push_back(std::to_string(first + k) + " " + std::to_string(bits[k]));
  return lines;
}

// the error readMeasured gives for `lines` as periods 1..4
std::string measuredError(const std::string& dir, const std::vector<std::string>& lines) {
  writeAll(dir + "/m.txt", lines);
  return errorOf([&] { readMeasured(dir + "/m.txt", 1, 4); });
}

}  // namespace

TEST(Prbs, First20BitsFromSeed1) {
  // by hand from state 0000001: bit = b6 ^ b5, shifted in at b0
  //   states 0000001 0000010 0000100 0001000 0010000 -> 0 0 0 0 0
  //   0100000 -> 1, 1000001 -> 1, 0000011 0000110 0001100 0011000 -> 0 0 0 0
  //   0110000 -> 1, 1100001 -> 0, 1000010 -> 1, 0000101 0001010 0010100 -> 0 0 0
  //   0101000 -> 1, 1010001 -> 1, 0100011 -> 1
  std::vector<int> want{0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1};
  EXPECT_EQ(prbs(7, 20, 1), want);
}

TEST(Prbs, PeriodIs127) {
  auto s = prbs(7, 3 * 127, 1);
  // shifted by p the sequence equals itself for p = 127 and no shorter p
  for (int p = 1; p <= 127; ++p) {
    bool same = true;
    for (int i = 0; i < 2 * 127 && same; ++i) same = s[i] == s[i + p];
    EXPECT_EQ(same, p == 127) << "shift " << p;
  }
  // a maximal sequence: 64 ones and 63 zeros a period
  EXPECT_EQ(std::count(s.begin(), s.begin() + 127, 1), 64);
}

TEST(Prbs, BadSeedOrderAndLengthRejected) {
  EXPECT_EQ(errorOf([] { prbs(7, 10, 0); }), "agil: PRBS-7 seed must be 1..127 (seed 0 stays 0), got 0");
  EXPECT_EQ(errorOf([] { prbs(7, 10, 128); }), "agil: PRBS-7 seed must be 1..127 (seed 0 stays 0), got 128");
  EXPECT_EQ(errorOf([] { prbs(7, 10, -1); }), "agil: PRBS-7 seed must be 1..127 (seed 0 stays 0), got -1");
  EXPECT_EQ(errorOf([] { prbs(9, 10, 1); }), "agil: PRBS order 9: only PRBS-7 is generated");
  EXPECT_EQ(errorOf([] { prbs(7, -1, 1); }), "agil: PRBS-7 bit count must not be negative, got -1");
  // 127 is a seed: 1111111 1111110 1111100 1111000 1110000 1100000 -> 0, 1000000 -> 1
  EXPECT_EQ(prbs(7, 7, 127), (std::vector<int>{0, 0, 0, 0, 0, 0, 1}));
}

TEST(Dff, SamplesWithLatency) {
  // the samples of periods L..L+n-1 are d in order, whatever L is
  std::vector<int> d{1, 0, 0, 1, 1, 1, 0};
  for (int latency : {0, 1, 2}) EXPECT_EQ(dffSamples(d, latency), d) << "latency " << latency;
  EXPECT_EQ(errorOf([&] { dffSamples(d, -1); }), "agil: flip-flop latency must be >= 0 periods, got -1");
  EXPECT_EQ(errorOf([] { dffSamples({0, 2}, 1); }), "agil: data bit 1 is 2, not 0 or 1");
}

TEST(Dff, CompareSamples) {
  auto d = prbs(7, 127, 1);
  SampleDiff r = compareSamples(d, d);
  EXPECT_EQ(r.first, -1);
  EXPECT_EQ(r.count, 0);

  auto one = d;
  one[40] ^= 1;
  r = compareSamples(d, one);
  EXPECT_EQ(r.first, 40);
  EXPECT_EQ(r.count, 1);

  auto inv = d;
  for (auto& b : inv) b ^= 1;
  r = compareSamples(d, inv);
  EXPECT_EQ(r.first, 0);
  EXPECT_EQ(r.count, 127);

  // one period late: period j shows d[j - L - 1]; the first sample repeats d[0]
  std::vector<int> late{d[0]};
  late.insert(late.end(), d.begin(), d.end() - 1);
  r = compareSamples(d, late);
  EXPECT_EQ(r.first, 5);  // d starts 0 0 0 0 0 1: the first change is seen at index 5
  EXPECT_GT(r.count, 0);

  EXPECT_EQ(errorOf([&] { compareSamples(d, {0, 1}); }), "agil: comparing 127 model samples with 2 measured ones");
}

TEST(Dff, ReadMeasured) {
  auto dir = tempDir();
  writeAll(dir + "/m.txt", {"# period bit", "1 0", "", "2 1   # comment", "3 1", "4 0"});
  EXPECT_EQ(readMeasured(dir + "/m.txt", 1, 4), (std::vector<int>{0, 1, 1, 0}));
  writeAll(dir + "/m.txt", periodLines(2, {1, 1, 0}));
  EXPECT_EQ(readMeasured(dir + "/m.txt", 2, 3), (std::vector<int>{1, 1, 0}));
}

TEST(Dff, ReadMeasuredBadInputNamesFileAndLine) {
  auto dir = tempDir();
  std::string f = dir + "/m.txt";
  EXPECT_EQ(measuredError(dir, {"1 0", "2 1 1", "3 0", "4 1"}), f + ":2: expected two words '<period> <bit>', got 3");
  EXPECT_EQ(measuredError(dir, {"1 0", "2x 1", "3 0", "4 1"}), f + ":2: period 2x is not a whole number");
  EXPECT_EQ(measuredError(dir, {"1 0", "2 1", "3 2", "4 1"}), f + ":3: period 3: bit 2 is not 0 or 1");
  EXPECT_EQ(measuredError(dir, {"1 0", "2 1", "3 x", "4 1"}), f + ":3: period 3: bit x is not 0 or 1");
  EXPECT_EQ(measuredError(dir, {"1 0", "2 1", "2 1", "3 0", "4 1"}), f + ":3: period 2 again (first on line 2)");
  EXPECT_EQ(measuredError(dir, {"1 0", "3 1", "2 1", "4 1"}), f + ":2: period 3: no sample for period 2");
  EXPECT_EQ(measuredError(dir, {"1 0", "4 1"}), f + ":2: period 4: no sample for period 2..3");
  EXPECT_EQ(measuredError(dir, {"1 0", "2 1", "3 0", "2 1"}), f + ":4: period 2 after period 3: periods go in order");
  EXPECT_EQ(measuredError(dir, {"0 1", "1 0", "2 1", "3 0"}), f + ":1: period 0 is before the model's first period 1");
  EXPECT_EQ(measuredError(dir, {"1 0", "2 1", "3 0", "4 1", "5 0"}),
            f + ":5: period 5 is past the model's last period 4");
  EXPECT_EQ(measuredError(dir, {"1 0", "2 1", "3 0", "# the end"}),
            f + ":4: ends at period 3: the model's periods are 1..4");
  EXPECT_EQ(measuredError(dir, {"# nothing"}), f + ":1: no samples: the model's periods are 1..4");
  EXPECT_EQ(measuredError(dir, {}), f + ": empty: the model's periods are 1..4");
  EXPECT_EQ(errorOf([&] { readMeasured(dir + "/none.txt", 1, 4); }), "agil: cannot read " + dir + "/none.txt");
}

TEST(Dff, CommandLine) {
  auto dir = tempDir();
  AgilRun r = runAgil("dff-model --order 7 --bits 8 --seed 1 --latency 2", dir);
  EXPECT_EQ(r.rc, 0) << r.err;
  EXPECT_EQ(r.out,
            "sample 2 0\nsample 3 0\nsample 4 0\nsample 5 0\nsample 6 0\nsample 7 1\nsample 8 1\nsample 9 0\n");

  std::string m = dir + "/m.txt";
  auto d = prbs(7, 8, 1);
  writeAll(m, periodLines(2, d));
  r = runAgil("dff-model --order 7 --bits 8 --seed 1 --latency 2 --measured " + m, dir);
  EXPECT_EQ(r.rc, 0) << r.err;
  EXPECT_EQ(r.out, "compare 8 samples, 0 differ, first at none\n");

  d[6] ^= 1;
  writeAll(m, periodLines(2, d));
  r = runAgil("dff-model --order 7 --bits 8 --seed 1 --latency 2 --measured " + m, dir);
  EXPECT_EQ(r.rc, 1) << r.err;
  EXPECT_EQ(r.out, "compare 8 samples, 1 differ, first at 8\n");

  // bad input exits 2, not 1 (which means "differ")
  writeAll(m, {"2 0", "3 0", "4"});
  r = runAgil("dff-model --order 7 --bits 8 --seed 1 --latency 2 --measured " + m, dir);
  EXPECT_EQ(r.rc, 2);
  EXPECT_EQ(r.err, m + ":3: expected two words '<period> <bit>', got 1\n");
  EXPECT_EQ(r.out, "");
  r = runAgil("dff-model --order 7 --bits 8 --seed 0 --latency 2", dir);
  EXPECT_EQ(r.rc, 2);
  EXPECT_EQ(r.err, "agil: PRBS-7 seed must be 1..127 (seed 0 stays 0), got 0\n");
  r = runAgil("dff-model --order 9 --bits 8 --seed 1 --latency 2", dir);
  EXPECT_EQ(r.rc, 2);
  EXPECT_EQ(r.err, "agil: PRBS order 9: only PRBS-7 is generated\n");
  r = runAgil("dff-model --order 7 --bits 8 --seed 1", dir);
  EXPECT_EQ(r.rc, 2);
  EXPECT_EQ(r.err, "agil: dff-model needs --latency\n");
  r = runAgil("dff-model --order 7 --bits 8 --seed 1 --latency 1 --speed 3", dir);
  EXPECT_EQ(r.rc, 2);
  EXPECT_EQ(r.err, "agil: unknown option --speed\n");
}
