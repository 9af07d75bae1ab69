// Output files appear whole or not at all: written to a temporary name
// beside the target and renamed at the very end.
#pragma once
#include <string>

namespace agil {

class AtomicFile {
 public:
  explicit AtomicFile(const std::string& path);
  ~AtomicFile();  // removes the temporary file unless commit() ran
  const std::string& tempPath() const { return temp_; }
  void write(const std::string& text);  // the whole content, to the temporary file
  void commit();                         // rename onto the real name
 private:
  std::string path_, temp_;
  bool done_ = false;
};

}  // namespace agil
