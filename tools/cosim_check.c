/* Vector check of the co-simulation library */

#include <dlfcn.h>
#include <stdio.h>
#include <stdlib.h>

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

#define IN_BITS 30
#define OUT_BITS 43

#define REF_CLK (1ULL << 0)
#define RST_N (1ULL << 1)
#define BUS_WE (1ULL << 9)
#define BUS_ADDR(address) ((unsigned long long)(address) << 10)
#define BUS_WDATA(data) ((unsigned long long)(data) << 14)

static struct co_info info;
static unsigned long long outputs;
static int failures;

/* Keep each output bit that the library reports, the first index being the MSB */
static void take_output(struct co_info *pinfo, unsigned int index, Digital_t *value)
{
    unsigned long long bit = 1ULL << (OUT_BITS - 1 - index);

    (void)pinfo;
    if (index >= OUT_BITS) {
        printf("FAIL output index %u beyond %d bits\n", index, OUT_BITS);
        failures++;
        return;
    }
    if (value->state == ONE)
        outputs |= bit;
    else
        outputs &= ~bit;
}

/* Drive every input bit, the first index being the MSB, and evaluate */
static void drive(unsigned long long word)
{
    for (unsigned int index = 0; index < IN_BITS; index++) {
        Digital_t value = {(word >> (IN_BITS - 1 - index)) & 1 ? ONE : ZERO, STRONG};
        info.in_fn(&info, index, &value);
    }
    info.step(&info);
}

/* Run reference cycles with the rest of the inputs held */
static void cycles(int count, unsigned long long word)
{
    for (int k = 0; k < count; k++) {
        drive(word);
        drive(word | REF_CLK);
    }
}

static void expect(const char *label, int shift, int width, unsigned long long expected)
{
    unsigned long long field = (outputs >> shift) & ((1ULL << width) - 1);

    if (field == expected) {
        printf("pass %s = %llu\n", label, field);
    } else {
        printf("FAIL %s = %llu, expected %llu\n", label, field, expected);
        failures++;
    }
}

int main(int argc, char **argv)
{
    void *library;
    void (*setup)(struct co_info *);

    if (argc != 2) {
        fprintf(stderr, "usage: cosim_check LIBRARY\n");
        return 2;
    }
    library = dlopen(argv[1], RTLD_NOW);
    if (library == NULL) {
        printf("FAIL cannot load %s: %s\n", argv[1], dlerror());
        return 1;
    }
    setup = (void (*)(struct co_info *))dlsym(library, "Cosim_setup");
    if (setup == NULL) {
        printf("FAIL no Cosim_setup in %s\n", argv[1]);
        return 1;
    }
    info.out_fn = take_output;
    setup(&info);
    if (info.in_count != IN_BITS || info.out_count != OUT_BITS || info.inout_count != 0) {
        printf("FAIL %u inputs, %u outputs, %u inouts, expected %d, %d, 0\n",
               info.in_count, info.out_count, info.inout_count, IN_BITS, OUT_BITS);
        return 1;
    }
    printf("cosim_check: %u inputs, %u outputs\n", info.in_count, info.out_count);

    /* Hold the divider from the first rising edge in reset */
    printf("cosim_check: rst_n low, first rising edge of ref_clk\n");
    drive(0);
    drive(REF_CLK);
    expect("div_rst", 16, 1, 1);

    /* Reset, then a manual start on band 42 */
    printf("cosim_check: reset for 4 cycles, then BAND = 42 and CTRL = enable, band_override, manual\n");
    drive(0);
    cycles(3, 0);
    cycles(4, RST_N);
    cycles(1, RST_N | BUS_WE | BUS_ADDR(0x3) | BUS_WDATA(42));
    cycles(1, RST_N | BUS_WE | BUS_ADDR(0x2) | BUS_WDATA(0x15));
    cycles(6, RST_N);
    printf("cosim_check: out = 0x%011llx\n", outputs);
    expect("ratio", 0, 5, 19);
    expect("div_rst", 16, 1, 0);
    expect("chop", 17, 1, 0);
    expect("band", 18, 6, 42);
    expect("bias_en", 24, 1, 1);
    expect("preset_en, fll_en, fll_bypass, loop_en, locked, cal_fail", 25, 6, 0);
    expect("dcc_code", 31, 7, 64);
    expect("duty_chop", 38, 1, 0);
    expect("state (HOLD)", 39, 4, 8);

    /* Clear manual: RUN with the sampling loop on */
    printf("cosim_check: CTRL = enable, band_override\n");
    cycles(1, RST_N | BUS_WE | BUS_ADDR(0x2) | BUS_WDATA(0x05));
    cycles(2, RST_N);
    expect("loop_en", 28, 1, 1);
    expect("state (RUN)", 39, 4, 6);

    printf("%d failed\n", failures);
    return failures != 0;
}
