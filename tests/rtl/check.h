// Bench check and tally
#pragma once
#include <cstdarg>
#include <cstdio>

static int n_pass = 0, n_fail = 0;

// Print one check as PASS or FAIL with its figures, and count it
static void check(bool ok, const char* name, const char* fmt, ...) {
  char buf[400];
  va_list ap;
  va_start(ap, fmt);
  vsnprintf(buf, sizeof buf, fmt, ap);
  va_end(ap);
  std::printf("%s %s: %s\n", ok ? "PASS" : "FAIL", name, buf);
  (ok ? n_pass : n_fail)++;
}
