#include "model/dff.h"

#include "parsers/common.h"

namespace agil {

std::vector<int> dffSamples(const std::vector<int>& d, int latency) {
  if (latency < 0) fail("flip-flop latency must be >= 0 periods, got " + std::to_string(latency));
  // the sample of period j = k + latency is d[k]: the same bits, labelled later
  for (size_t k = 0; k < d.size(); ++k)
    if (d[k] != 0 && d[k] != 1) fail("data bit " + std::to_string(k) + " is " + std::to_string(d[k]) + ", not 0 or 1");
  return d;
}

SampleDiff compareSamples(const std::vector<int>& model, const std::vector<int>& measured) {
  if (model.size() != measured.size())
    fail("comparing " + std::to_string(model.size()) + " model samples with " + std::to_string(measured.size()) +
         " measured ones");
  SampleDiff r;
  for (size_t i = 0; i < model.size(); ++i)
    if (model[i] != measured[i]) {
      if (r.first < 0) r.first = static_cast<long>(i);
      ++r.count;
    }
  return r;
}

std::vector<int> readMeasured(const std::string& file, long first, long n) {
  auto lines = readLines(file);
  long last = first + n - 1;
  std::vector<int> bits;
  long prev = first - 1;
  int prevLine = 0;
  for (size_t i = 0; i < lines.size(); ++i) {
    int ln = static_cast<int>(i) + 1;
    auto w = splitLine(lines[i], '#');
    if (w.empty()) continue;
    if (w.size() != 2) fail(file, ln, "expected two words '<period> <bit>', got " + std::to_string(w.size()));
    long j;
    if (!parseInt(w[0], j)) fail(file, ln, "period " + w[0] + " is not a whole number");
    if (w[1] != "0" && w[1] != "1") fail(file, ln, "period " + w[0] + ": bit " + w[1] + " is not 0 or 1");
    // in order, so a gap or a repeat is seen on the line that shows it
    if (j < first)
      fail(file, ln, "period " + std::to_string(j) + " is before the model's first period " + std::to_string(first));
    if (j > last)
      fail(file, ln, "period " + std::to_string(j) + " is past the model's last period " + std::to_string(last));
    if (j == prev)
      fail(file, ln, "period " + std::to_string(j) + " again (first on line " + std::to_string(prevLine) + ")");
    if (j < prev)
      fail(file, ln, "period " + std::to_string(j) + " after period " + std::to_string(prev) + ": periods go in order");
    if (j != prev + 1) {
      std::string gap = std::to_string(prev + 1);
      if (j > prev + 2) gap += ".." + std::to_string(j - 1);
      fail(file, ln, "period " + std::to_string(j) + ": no sample for period " + gap);
    }
    bits.push_back(w[1] == "1");
    prev = j;
    prevLine = ln;
  }
  std::string span = std::to_string(first) + ".." + std::to_string(last);
  if (lines.empty()) throw Error(file + ": empty: the model's periods are " + span);
  if (prev != last) {
    std::string where = prev < first ? "no samples" : "ends at period " + std::to_string(prev);
    fail(file, static_cast<int>(lines.size()), where + ": the model's periods are " + span);
  }
  return bits;
}

}  // namespace agil
