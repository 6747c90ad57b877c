// Verilator harness: runs the C bring-up code against the model through DPI

#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>

#include "Vgista_model.h"
#include "Vgista_model__Dpi.h"
#include "verilated.h"
#include "svdpi.h"

#include "gista.h"

static std::unique_ptr<VerilatedContext> context;
static std::unique_ptr<Vgista_model> top;
static int preset_error = 0;
static int preset_codes = 0;
static bool offset_applied = false;
static double applied_offset = 0.0;

static void fail(const char *what)
{
    std::printf("error: %s\n", what);
    std::fflush(stdout);
    std::exit(1);
}

// one time slot; the preset error is applied as the loop starts, while nothing has read it yet,
// and it is cut where the code it calls for would leave 32 to 223, because the trim moves the band
// for a preset outside that range
static void advance()
{
    if (context->gotFinish())
        fail("the model stopped on an assertion or a fatal error");
    if (!top->eventsPending())
        fail("the model has no pending event");
    context->time(top->nextTimeSlot());
    top->eval();

    if (preset_error != 0 && !offset_applied && gista_model_state() == GISTA_STATE_ACQUIRE) {
        int preset = gista_model_fine_preset();
        int reach = preset_error > 0 ? preset - 32 : 223 - preset;
        if (reach < 0)
            reach = 0;
        int band_code = gista_model_band_code();
        int size = preset_codes > 0 ? preset_codes : band_code;
        applied_offset = preset_error * (size < reach ? size : reach);
        gista_model_set_code_offset(applied_offset);
        offset_applied = true;
    }
}

extern "C" void gista_write(uint32_t offset, uint32_t value)
{
    gista_model_post(1, (int)offset, (int)value);
    while (gista_model_busy())
        advance();
}

extern "C" uint32_t gista_read(uint32_t offset)
{
    gista_model_post(0, (int)offset, 0);
    while (gista_model_busy())
        advance();
    return (uint32_t)gista_model_read_data();
}

extern "C" void gista_wait(uint32_t cycles)
{
    long long until = gista_model_cycles() + cycles;
    while (gista_model_cycles() < until)
        advance();
}

int main(int argc, char **argv)
{
    context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    top = std::make_unique<Vgista_model>(context.get());
    svSetScope(svGetScopeFromName("TOP.gista_model"));

    const char *value = context->commandArgsPlusMatch("n=");
    unsigned n = value[0] ? (unsigned)std::atoi(value + 3) : 20u;
    value = context->commandArgsPlusMatch("preset_error=");
    preset_error = value[0] ? std::atoi(value + 14) : 0;
    value = context->commandArgsPlusMatch("preset_codes=");
    preset_codes = value[0] ? std::atoi(value + 14) : 0;
    value = context->commandArgsPlusMatch("hold=");
    unsigned hold = value[0] ? (unsigned)std::atoi(value + 6) : 0u;

    top->eval();
    while (gista_model_cycles() < 1)
        advance();

    int result = gista_bringup(n);
    uint32_t status = gista_read(GISTA_STATUS);
    uint32_t codes = gista_read(GISTA_CODES);
    uint32_t trim = gista_read(GISTA_TRIM);
    std::printf("result = %d\n", result);
    std::printf("state = %u\n", GISTA_STATUS_STATE(status));
    std::printf("status_error = %u\n", GISTA_STATUS_ERROR(status));
    std::printf("lock_time_s = %.6e\n", gista_model_lock_time());
    std::printf("highest_search_hz = %.6e\n", gista_model_highest_search());
    std::printf("band = %u\n", GISTA_CODES_BAND(codes));
    std::printf("fine = %u\n", GISTA_CODES_FINE(codes));
    std::printf("prop = %u\n", GISTA_CODES_PROP(codes));
    std::printf("trim = 0x%08x\n", trim);
    std::printf("preset_offset = %.0f\n", applied_offset);

    // held lock after the bring-up, when asked
    if (hold > 0) {
        gista_wait(hold);
        status = gista_read(GISTA_STATUS);
        std::printf("held_locked = %u\n", (status & GISTA_STATUS_LOCKED) ? 1u : 0u);
        std::printf("held_lost = %u\n", (status & GISTA_STATUS_LOST) ? 1u : 0u);
    }

    top->final();
    std::printf("cycles = %lld\n", gista_model_cycles());
    return 0;
}
