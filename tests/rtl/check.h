// Bench check and tally
#pragma once
#include <cstdarg>
#include <cstdio>
#include <vector>

static int n_pass = 0, n_fail = 0;

// Print one check as PASS or FAIL with its figures, and count it
// Size the text first: a fixed buffer cut long lists of sub-cases short.
static void check(bool ok, const char* name, const char* fmt, ...) {
  va_list ap, again;
  va_start(ap, fmt);
  va_copy(again, ap);
  int n = vsnprintf(nullptr, 0, fmt, ap);
  va_end(ap);
  std::vector<char> buf(n > 0 ? n + 1 : 1, '\0');
  if (n > 0) vsnprintf(buf.data(), buf.size(), fmt, again);
  va_end(again);
  std::printf("%s %s: %s\n", ok ? "PASS" : "FAIL", name, buf.data());
  (ok ? n_pass : n_fail)++;
}
