#include "ctrl.hpp"

#include <bitset>

#include "Vpll_ctrl.h"
#include "error.hpp"
#include "verilated.h"

namespace model {

// REGISTERS

namespace {

struct Field {
    int reset;
    int width;
    int address;
    int shift;  // position in the register
};

// Register map of pll_regs: a frame is W, A6..A0, D7..D0, most significant bit first
const std::map<std::string, Field>& field_list()
{
    static const std::map<std::string, Field> list = {
        {"n", {21, 5, 0x00, 0}},           {"ovr_en", {0, 1, 0x01, 0}},       {"ovr_track", {0, 1, 0x01, 1}},
        {"ovr_stage", {0, 3, 0x01, 2}},    {"ovr_band", {8, 4, 0x02, 0}},     {"ovr_fine", {32, 6, 0x03, 0}},
        {"ovr_ffine", {32, 7, 0x04, 0}},   {"ovr_frac", {0, 6, 0x05, 0}},     {"r_carry", {17, 6, 0x06, 0}},
        {"kp", {1, 3, 0x07, 0}},           {"m_len", {2, 3, 0x07, 3}},        {"ki_shift", {4, 3, 0x08, 0}},
        {"kp_acq", {2, 2, 0x08, 3}},       {"m_acq", {4, 3, 0x09, 0}},        {"ki_acq", {4, 3, 0x09, 3}},
        {"open_cycles", {4, 4, 0x0a, 0}},  {"settle_run", {6, 3, 0x0b, 0}},   {"freq_tol", {2, 3, 0x0b, 3}},
        {"lock_window", {30, 6, 0x0c, 0}}, {"lock_toggles", {2, 6, 0x0d, 0}}, {"lol_run", {48, 6, 0x0e, 0}},
        {"trim_en", {1, 1, 0x0f, 0}},      {"trim_centre", {0, 7, 0x10, 0}},  {"trim_half", {64, 7, 0x11, 0}},
        {"track_low", {16, 6, 0x12, 0}},   {"track_high", {48, 7, 0x13, 0}},  {"kick_target", {11, 6, 0x14, 0}},
    };
    return list;
}

}  // namespace

Registers::Registers()
{
    for (const auto& [name, field] : field_list())
        fields_[name] = field.reset;
}

std::vector<std::uint16_t> Registers::frames(const Registers& in_block, bool rerun) const
{
    std::map<int, int> data, old;
    for (const auto& [name, field] : field_list()) {
        data[field.address] |= fields_.at(name) << field.shift;
        old[field.address] |= in_block.fields_.at(name) << field.shift;
    }
    std::vector<std::uint16_t> list;
    for (const auto& [address, value] : data)
        if (address != 0 && value != old[address])
            list.push_back(static_cast<std::uint16_t>(0x8000 | address << 8 | value));
    if (rerun)
        list.push_back(static_cast<std::uint16_t>(0x8000 | data[0]));
    else if (data[0] != old[0])
        throw Error("N is written only with a rerun");
    return list;
}

void Registers::set(const std::string& field, int value)
{
    auto found = field_list().find(field);
    if (found == field_list().end())
        throw Error("no register field " + field);
    if (value < 0 || value >= (1 << found->second.width))
        throw Error("register field " + field + " cannot hold " + std::to_string(value));
    fields_[field] = value;
}

int Registers::get(const std::string& field) const
{
    auto found = fields_.find(field);
    if (found == fields_.end())
        throw Error("no register field " + field);
    return found->second;
}

bool Codes::operator==(const Codes& o) const
{
    return band == o.band && fine == o.fine && ffine == o.ffine && dco_en == o.dco_en && p == o.p &&
           s == o.s && cal == o.cal && restart == o.restart && lock == o.lock && cal_fail == o.cal_fail &&
           dtrim == o.dtrim && dhalf == o.dhalf && dchop == o.dchop;
}

// ADAPTER

Ctrl::Ctrl() : context_(std::make_unique<VerilatedContext>())
{
    top_ = std::make_unique<Vpll_ctrl>(context_.get(), "pll_ctrl");
    top_->ref_clk = 0;
    top_->q4 = 0;
    top_->rstb = 1;
    top_->early = 0;
    top_->dcc_dec = 0;
    top_->ck_mon = 0;
    top_->sclk = 0;
    top_->sdi = 0;
    top_->csb = 1;
    top_->eval();
}

Ctrl::~Ctrl()
{
    top_->final();
}

void Ctrl::serial(bool sclk, bool sdi, bool csb)
{
    top_->sclk = sclk;
    top_->sdi = sdi;
    top_->csb = csb;
    top_->eval();
}

bool Ctrl::sdo() const
{
    return top_->sdo;
}

void Ctrl::reset(bool asserted)
{
    top_->rstb = asserted ? 0 : 1;
    top_->eval();
}

void Ctrl::ref(bool level)
{
    top_->ref_clk = level;
    top_->eval();
}

void Ctrl::q4(bool level)
{
    top_->q4 = level;
    top_->eval();
}

void Ctrl::early(bool level)
{
    top_->early = level;
    top_->eval();
}

void Ctrl::ck(bool level)
{
    top_->ck_mon = level;
    top_->eval();
}

void Ctrl::dcc_dec(bool level)
{
    top_->dcc_dec = level;
}

Codes Ctrl::codes() const
{
    const Vpll_ctrl& t = *top_;
    Codes c;
    unsigned band = t.band;
    c.band = (band != 0 && (band & (band - 1)) == 0) ? __builtin_ctz(band) : -1;
    c.fine = std::bitset<64>(t.fine).count();
    c.ffine = std::bitset<64>(t.ffine).count();
    c.dco_en = t.dco_en;
    c.p = t.p;
    c.s = t.s;
    c.cal = t.cal;
    c.restart = t.restart;
    c.lock = t.lock;
    c.cal_fail = t.cal_fail;
    c.dtrim = (t.dtrim & 0x40) ? static_cast<int>(t.dtrim) - 128 : static_cast<int>(t.dtrim);
    c.dhalf = t.dhalf;
    c.dchop = t.dchop;
    return c;
}

}  // namespace model
