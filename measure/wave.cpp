#include "wave.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace measure {

namespace {

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

bool parse_row(const std::string& line, std::vector<double>& row) {
    row.clear();
    const char* cursor = line.c_str();
    while (true) {
        while (std::isspace(static_cast<unsigned char>(*cursor))) ++cursor;
        if (*cursor == '\0') return true;
        char* end = nullptr;
        const double value = std::strtod(cursor, &end);
        if (end == cursor || !std::isfinite(value)) return false;
        // strtod also reads hexadecimal, which no simulator writes
        const char* digits = cursor + (*cursor == '-' || *cursor == '+');
        if (digits[0] == '0' && (digits[1] == 'x' || digits[1] == 'X')) return false;
        if (*end != '\0' && !std::isspace(static_cast<unsigned char>(*end))) return false;
        row.push_back(value);
        cursor = end;
    }
}

}  // namespace

bool read_line(std::istream& in, std::string& line, const std::string& source, size_t& number) {
    if (!std::getline(in, line)) return false;
    ++number;
    if (in.eof())
        throw Failure(source + ":" + std::to_string(number) + ": last line has no end of line, so the file was cut short");
    if (line.find('\0') != std::string::npos) throw Failure(source + ":" + std::to_string(number) + ": line holds a NUL byte");
    return true;
}

Waveform Waveform::load(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Failure("cannot open " + path);
    return parse(file, path);
}

Waveform Waveform::parse(std::istream& in, const std::string& source) {
    Waveform wave;
    wave.source_ = source;

    std::string line;
    size_t number = 0;
    while (wave.names_.empty() && read_line(in, line, source, number)) wave.names_ = split(line);
    if (wave.names_.size() < 2) throw Failure(source + ": no header line with a scale and a vector");
    wave.columns_.resize(wave.names_.size());

    // ROWS
    std::vector<double> row;
    while (read_line(in, line, source, number)) {
        const std::string where = source + ":" + std::to_string(number);
        if (!parse_row(line, row)) throw Failure(where + ": not a row of numbers: " + line);
        if (row.empty()) continue;
        if (row.size() != wave.names_.size())
            throw Failure(where + ": " + std::to_string(row.size()) + " cells, header has " +
                          std::to_string(wave.names_.size()));
        for (size_t i = 0; i < row.size(); ++i) wave.columns_[i].push_back(row[i]);
    }
    if (in.bad()) throw Failure(source + ": read error");

    const auto& scale = wave.scale();
    if (scale.size() < 2) throw Failure(source + ": fewer than two rows");
    for (size_t i = 1; i < scale.size(); ++i)
        if (scale[i] < scale[i - 1])
            throw Failure(source + ": " + wave.scale_name() + " decreases at row " + std::to_string(i + 1));
    return wave;
}

std::vector<size_t> Waveform::positions(const std::string& name) const {
    std::vector<size_t> found;
    for (size_t i = 0; i < names_.size(); ++i)
        if (names_[i] == name) found.push_back(i);
    if (found.empty()) throw Failure(source_ + ": no column " + name);
    return found;
}

const std::vector<double>& Waveform::real(const std::string& name) const {
    const auto found = positions(name);
    if (found.size() != 1) throw Failure(source_ + ": column " + name + " is complex or repeated");
    return columns_[found.front()];
}

std::vector<std::complex<double>> Waveform::complex(const std::string& name) const {
    const auto found = positions(name);
    if (found.size() != 2 || found[1] != found[0] + 1)
        throw Failure(source_ + ": column " + name + " is not one real and one imaginary column");
    const auto& re = columns_[found[0]];
    const auto& im = columns_[found[1]];
    std::vector<std::complex<double>> values(re.size());
    for (size_t i = 0; i < re.size(); ++i) values[i] = {re[i], im[i]};
    return values;
}

std::vector<double> Waveform::magnitude(const std::string& name) const {
    std::vector<double> values;
    if (positions(name).size() == 1) {
        for (double value : real(name)) values.push_back(std::abs(value));
    } else {
        for (const auto& value : complex(name)) values.push_back(std::abs(value));
    }
    return values;
}

}  // namespace measure
