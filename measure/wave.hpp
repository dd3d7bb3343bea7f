#pragma once

#include <complex>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Next line of a text input, false at the end. A last line without its end of line was cut
// short by a run that stopped writing, so it is refused, as is a NUL byte.
bool read_line(std::istream& in, std::string& line, const std::string& source, size_t& number);

// Columns of one ngspice wrdata file (wr_singlescale, wr_vecnames)
class Waveform {
public:
    static Waveform load(const std::string& path);
    static Waveform parse(std::istream& in, const std::string& source);

    const std::string& scale_name() const { return names_.front(); }
    const std::vector<double>& scale() const { return columns_.front(); }
    const std::vector<double>& real(const std::string& name) const;
    std::vector<std::complex<double>> complex(const std::string& name) const;
    std::vector<double> magnitude(const std::string& name) const;  // real or complex column

private:
    std::vector<size_t> positions(const std::string& name) const;

    std::string source_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

}  // namespace measure
