#pragma once

#include <cstdint>
#include <map>
#include <memory>
#include <string>
#include <vector>

class Vpll_ctrl;
class VerilatedContext;

namespace model {

// Register fields of pll_ctrl by name, with their reset values
class Registers {
public:
    // 16-bit write frames of the registers that differ from those in the block, and with rerun the
    // register of N, last, because writing it restarts the sequence with every field as written
    std::vector<std::uint16_t> frames(const Registers& in_block, bool rerun = true) const;

    Registers();
    void set(const std::string& field, int value);
    int get(const std::string& field) const;
    const std::map<std::string, int>& fields() const { return fields_; }

private:
    std::map<std::string, int> fields_;
};

// Code lines and status as the analog blocks see them
struct Codes {
    int band = 8;         // index of the one-hot line, -1 when not one-hot
    int fine = 32;        // keepers on
    int ffine = 32;       // fine-fine enables on
    bool dco_en = false;
    int p = 5;
    int s = 1;
    bool cal = true;
    bool restart = false;
    bool lock = false;
    bool cal_fail = false;
    int dtrim = 0;        // two's complement
    bool dhalf = false;   // half a code above dtrim
    bool dchop = false;

    bool operator==(const Codes& other) const;
    bool operator!=(const Codes& other) const { return !(*this == other); }
};

// Owns the Verilated pll_ctrl and its ports.
class Ctrl {
public:
    Ctrl();
    ~Ctrl();
    Ctrl(const Ctrl&) = delete;
    Ctrl& operator=(const Ctrl&) = delete;

    void serial(bool sclk, bool sdi, bool csb);
    bool sdo() const;
    void reset(bool asserted);
    void ref(bool level);
    void q4(bool level);
    void early(bool level);
    void ck(bool level);
    void dcc_dec(bool level);
    Codes codes() const;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_ctrl> top_;
};

}  // namespace model
